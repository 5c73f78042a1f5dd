* Model parameters of the level shifter and converter
.param dcoc_code=8 clamp_level=0
.param tia_level=@TIA_LEVEL@ vrep_level=@VREP_LEVEL@
.include @HEADER@
.include @NETLIST@
.include spice/sdc.spice

* supply
Vavdd avdd 0 {vdd}

* TIA output and replica at their levels with no input
Vtia tia 0 dc {tia_level} ac 1
Vvrep vrep 0 dc {vrep_level}

* bias reference with compliance to avdd
Bibias avdd ibias i = 10u * (1 - exp(-max(v(avdd, ibias), 0) / 0.05))

* common-mode reference through 100 ohm
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100

* DCOC code through 1 kohm
Vdcoc0 dcoc0_source 0 {vdd * (dcoc_code - 2 * floor(dcoc_code / 2))}
Vdcoc1 dcoc1_source 0 {vdd * (floor(dcoc_code / 2) - 2 * floor(dcoc_code / 4))}
Vdcoc2 dcoc2_source 0 {vdd * (floor(dcoc_code / 4) - 2 * floor(dcoc_code / 8))}
Vdcoc3 dcoc3_source 0 {vdd * floor(dcoc_code / 8)}
Rdcoc0 dcoc0_source dcoc0 1k
Rdcoc1 dcoc1_source dcoc1 1k
Rdcoc2 dcoc2_source dcoc2 1k
Rdcoc3 dcoc3_source dcoc3 1k

* enables held in the ready state, clamp open
Venable enable_source 0 {vdd}
Ren_bias enable_source en_bias 100
Ren_sdc enable_source en_sdc 100
Vclamp clamp_source 0 {clamp_level}
Rclamp clamp_source clamp 100

* level shifter, converter and clamp with their bias
Xbias avdd 0 ibias en_bias ibp_gc ibn_gc ibn_dcoc ibp_opp ibp_opn ibp_reg bias
Xdcoc avdd 0 en_sdc tia vrep dcoc0 dcoc1 dcoc2 dcoc3 sig_ls ref_ls ibn_dcoc dcoc
Xsdc avdd 0 en_sdc sig_ls ref_ls vcm outp_i outn_i ibp_opp ibp_opn outp_i outn_i sdc
Xclamp avdd 0 clamp outp_i outn_i vcm outp outn out_clamp

* sampling capacitors
Coutp outp 0 2p
Coutn outn 0 2p

* estimated wire loads as in the chain
Cw_sig sig_ls 0 20f
Cw_ref ref_ls 0 20f
Cw_outp outp_i 0 15f
Cw_outn outn_i 0 15f
Cw_vcm vcm 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the output with no input and its response
op
wrdata conv_op.dat v(outp) v(outn)
ac dec 10 100 100meg
wrdata conv_ac.dat v(outp,outn)

* sweep tia from rail to rail
dc Vtia 0 @VDD@ 5m
wrdata conv_sweep.dat v(tia) v(outp,outn)

* step through the DCOC codes
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam dcoc_code = $code
  reset
  op
  set outfile = conv_dcoc_{$code}.dat
  wrdata $outfile v(outp,outn)
end
.endc
.end
