# Follower gain under the converter load

With followers of W 120, L 1.5 and converter resistors of 100 kohm, the follower gain was 0.946 and the differential gain 1.89. The resistors took about 15 uS against a follower gm of 0.45 mS.

Fix: followers of W 240 (gm 0.54 mS) and R1 = R2 = 200 kohm, which gives a slope of 0.97 from tia - vrep to sig_ls - ref_ls at tt, ss and ff. The remaining 3% shortfall of the differential gain of 2 is still open and costs about 0.27 dB of transimpedance.

The figures come from the schematic, in block testbenches of dcoc and sdc run outside CI at tt, ss and ff with ideal sources in place of the TIA and the bias block.
