* Distortion at the lowest setting
.param coarse_code=0 fine_code=0 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

* 5 uA plus a 1 kHz, 10 uA peak-to-peak sine beside the bench's own photodiode source
Isignal iin 0 sin(5u 5u 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run three periods and keep a little over the last two
tran 2u 3.05m 0.95m 2u
wrdata thd.dat v(outp,outn)
.endc
.end
