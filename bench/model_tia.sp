* Model parameters of the TIA with its gain control
.param coarse_code=3 fine_code=15 dcoc_code=8 idc=0
.include @HEADER@
.include @NETLIST@
.include bench/model_codes.spice

* supply
Vavdd avdd 0 {vdd}

* photodiode, light draws current out of iin
Cpd iin 0 1p
Ipd iin 0 dc {idc} ac 1

* bias reference with compliance to avdd
Bibias avdd ibias i = 10u * (1 - exp(-max(v(avdd, ibias), 0) / 0.05))

* enables held in the ready state
Venable enable_source 0 {vdd}
Ren_bias enable_source en_bias 100
Ren_tia enable_source en_tia 100
Ren_sdc enable_source en_sdc 100

* common-mode reference for the regulator, through 100 ohm
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100

* TIA, gain control, their regulator and bias, with the level shifter as the load
Xbias avdd 0 ibias en_bias ibp_gc ibn_gc ibn_dcoc ibp_opp ibp_opn ibp_reg bias
Xreg avdd 0 en_tia vcm ibp_reg vreg reg reg regulator
Xtia vreg 0 en_tia iin tia vrep vg servo iin cf_narrow tia_core
Xgain vreg 0 en_tia iin tia vrep vg servo coarse0 coarse1 fine0 fine1 fine2 fine3
+ ibp_gc ibn_gc drive drive trip trip cf_narrow gain_ctrl
Xdcoc avdd 0 en_sdc tia vrep dcoc0 dcoc1 dcoc2 dcoc3 sig_ls ref_ls ibn_dcoc dcoc

* estimated wire loads as in the chain
Cw_tia tia 0 20f
Cw_vrep vrep 0 20f
Cw_vg vg 0 15f
Cw_load servo 0 20f
Cw_sig sig_ls 0 20f
Cw_ref ref_ls 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* keep the levels with no input and refer the TIA noise to the photodiode current at the highest setting
op
wrdata tia_op.dat v(tia) v(vrep) v(iin)
noise v(tia,vrep) Ipd dec 20 10 100k
setplot noise1
wrdata tia_noise.dat inoise_spectrum

* sweep the input and the loop at every code
* Each sweep is sized to about 5 mV of string drop from the resistance of the code
* below it, because a fixed step would leave microvolts at the lowest setting. Two
* points either side of zero give the slope at zero to second order.
foreach coarse 0 1 2 3
  set sweep_step = 3u
  foreach fine 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam coarse_code = $coarse
    alterparam fine_code = $fine
    reset

    let step = $sweep_step
    let low = -step
    let span = 2 * step
    let high = 1.001 * step
    dc Ipd $&low $&high $&span
    set outfile = string_c{$coarse}_f{$fine}.dat
    wrdata $outfile v(tia) v(iin) v(vrep)
    let next = 5m * 2 * $sweep_step / abs(v(tia)[1] - v(iin)[1] - v(tia)[0] + v(iin)[0])
    set sweep_step = $&next

    ac dec 10 100 100meg
    set outfile = pole_c{$coarse}_f{$fine}.dat
    wrdata $outfile v(tia,vrep)
  end
end
.endc
.end
