* Analog front end
.subckt afe avdd vss iin fb drv_in drv_fb servo_in servo_fb trip_in trip_fb reg_in reg_fb ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_a outn_a outp_i outn_i outp outn

* bias currents
Xbias avdd vss ibias en_bias ibp_gc ibn_gc ibn_dcoc ibp_opp ibp_opn ibp_reg bias

* regulated rail for the TIA and its gain control
Xreg avdd vss en_tia vcm ibp_reg vreg reg_in reg_fb regulator

* TIA and its gain control
Xtia vreg vss en_tia iin tia vrep vg servo_in fb cf_narrow tia_core
Xgain vreg vss en_tia iin tia vrep vg servo_fb coarse0 coarse1 fine0 fine1 fine2 fine3
+ ibp_gc ibn_gc drv_in drv_fb trip_in trip_fb cf_narrow gain_ctrl

* level shift and single-to-differential conversion
Xdcoc avdd vss en_sdc tia vrep dcoc0 dcoc1 dcoc2 dcoc3 sig_ls ref_ls ibn_dcoc dcoc
Xsdc avdd vss en_sdc sig_ls ref_ls vcm outp_i outn_i ibp_opp ibp_opn outp_a outn_a sdc
Xclamp avdd vss clamp outp_i outn_i vcm outp outn out_clamp

* estimated wire loads
Cw_tia tia vss 20f
Cw_vrep vrep vss 20f
Cw_vg vg vss 15f
Cw_load servo_fb vss 20f
Cw_sig sig_ls vss 20f
Cw_ref ref_ls vss 20f
Cw_outp outp_i vss 15f
Cw_outn outn_i vss 15f
Cw_vcm vcm vss 30f

* estimated routes from the bias mirrors to their blocks and from the clamp to the pins
Cw_ibp_gc ibp_gc vss 40f
Cw_ibn_gc ibn_gc vss 40f
Cw_ibn_dcoc ibn_dcoc vss 40f
Cw_ibp_opp ibp_opp vss 40f
Cw_ibp_opn ibp_opn vss 40f
Cw_ibp_reg ibp_reg vss 40f
Cw_outp_pin outp vss 50f
Cw_outn_pin outn vss 50f
.ends afe
