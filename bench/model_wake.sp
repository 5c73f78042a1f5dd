* Model parameters of the wake-up, one enable at a time
.param coarse_code=3 fine_code=15 dcoc_code=8 idc=100n
.include @HEADER@
.include @NETLIST@
.include spice/sdc.spice
.include spice/afe.spice
.include bench/model_codes.spice

* supply
Vavdd avdd 0 {vdd}

* photodiode with the wake-up row's 100 nA
Cpd iin 0 1p
Ipd iin 0 dc {idc}

* bias reference with compliance to avdd
Bibias avdd ibias i = 10u * (1 - exp(-max(v(avdd, ibias), 0) / 0.05))

* common-mode reference through 100 ohm
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100

* enables far enough apart that each block settles before the next
* The TIA takes up to about 36 us at the highest setting (ss) because the coarse
* servo overshoots once and the stages run from the regulated rail, so it gets 60 us.
Ven_bias en_bias_source 0 pwl(0 0 2u 0 2.005u {vdd})
Ven_tia en_tia_source 0 pwl(0 0 12u 0 12.005u {vdd})
Ven_sdc en_sdc_source 0 pwl(0 0 72u 0 72.005u {vdd})
Vclamp clamp_source 0 pwl(0 {vdd} 102u {vdd} 102.005u 0 112u 0 112.005u {vdd})
Ren_bias en_bias_source en_bias 100
Ren_tia en_tia_source en_tia 100
Ren_sdc en_sdc_source en_sdc 100
Rclamp clamp_source clamp 100

* sampling capacitors
Coutp outp 0 2p
Coutn outn 0 2p

Xafe avdd 0 iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xafe.xbias.ndiode xafe.tia xafe.vrep outp_i outn_i outp outn
tran 20n 120u 0 20n
wrdata wake.dat v(xafe.xbias.ndiode) v(xafe.tia,xafe.vrep) v(outp_i,outn_i) v(outp,outn)
.endc
.end
