* Static coarse code

* coarse code through the frame's 1 kohm
Vcoarse0 coarse0_source 0 {vdd * (coarse_code - 2 * floor(coarse_code / 2))}
Vcoarse1 coarse1_source 0 {vdd * floor(coarse_code / 2)}
