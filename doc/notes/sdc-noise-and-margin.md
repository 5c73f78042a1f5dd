# Converter op-amp noise and margin

With an input pair of W 50, L 2 the converter noise was 218 nV/rtHz at 1 kHz at tt, against its share of 150 nV/rtHz. A pair of W 150 still gave 158 nV/rtHz at ff. The pair went to W 200, L 2 (400 um2) with loads at L 4, which gives 137 to 145 nV/rtHz over the corners.

The longer loads and output device then moved the second pole to about 9 MHz and left about 50 degrees of margin. The output device went to W 14, L 1 and Cc from 2 to 3 pF, for 68 to 79 degrees. Without the MIMs across R2 and its twin the margin is about 35 degrees, and 1.25 pF gave the best margin with the W 200 pair.

The figures come from the schematic, in block testbenches of dcoc and sdc run outside CI at tt, ss and ff with ideal sources in place of the TIA and the bias block.
