* Static codes through 1 kohm
* static codes through 1 kohm
Vcoarse0 coarse0_source 0 {vdd * (coarse_code - 2 * floor(coarse_code / 2))}
Vcoarse1 coarse1_source 0 {vdd * floor(coarse_code / 2)}
Vfine0 fine0_source 0 {vdd * (fine_code - 2 * floor(fine_code / 2))}
Vfine1 fine1_source 0 {vdd * (floor(fine_code / 2) - 2 * floor(fine_code / 4))}
Vfine2 fine2_source 0 {vdd * (floor(fine_code / 4) - 2 * floor(fine_code / 8))}
Vfine3 fine3_source 0 {vdd * floor(fine_code / 8)}
Vdcoc0 dcoc0_source 0 {vdd * (dcoc_code - 2 * floor(dcoc_code / 2))}
Vdcoc1 dcoc1_source 0 {vdd * (floor(dcoc_code / 2) - 2 * floor(dcoc_code / 4))}
Vdcoc2 dcoc2_source 0 {vdd * (floor(dcoc_code / 4) - 2 * floor(dcoc_code / 8))}
Vdcoc3 dcoc3_source 0 {vdd * floor(dcoc_code / 8)}
Rcoarse0 coarse0_source coarse0 1k
Rcoarse1 coarse1_source coarse1 1k
Rfine0 fine0_source fine0 1k
Rfine1 fine1_source fine1 1k
Rfine2 fine2_source fine2 1k
Rfine3 fine3_source fine3 1k
Rdcoc0 dcoc0_source dcoc0 1k
Rdcoc1 dcoc1_source dcoc1 1k
Rdcoc2 dcoc2_source dcoc2 1k
Rdcoc3 dcoc3_source dcoc3 1k
