* Follower slope of dcoc under the converter load
.include spice/sdc.spice

* supply, bias and references
Vavdd avdd 0 {vdd}
Bibias avdd ibias i = 10u * (1 - exp(-max(v(avdd, ibias), 0) / 0.05))
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100
Venable enable 0 {vdd}
Vcode8 code8 0 {vdd}

* TIA outputs from the bench, the replica at 0.55 V
Vrep vrep 0 0.55
Vdiff tia vrep 0

* chain after the TIA
Xbias avdd 0 ibias enable ibp_gc ibn_gc ibn_dcoc ibp_opp ibp_opn bias
Xdcoc avdd 0 enable tia vrep 0 0 0 code8 sig_ls ref_ls ibn_dcoc dcoc
Xsdc avdd 0 enable sig_ls ref_ls vcm outp_i outn_i ibp_opp ibp_opn outp_i outn_i sdc
Xclamp avdd 0 0 outp_i outn_i vcm outp outn out_clamp
Coutp outp 0 2p
Coutn outn 0 2p
Rgc_load ibp_gc 0 100k
Rgcn_load avdd ibn_gc 100k

.control
set num_threads=1

* sweep tia - vrep and print levels, follower currents and slope
dc Vdiff -0.35 0.35 0.05
let shift = v(sig_ls) - v(ref_ls)
let slope = deriv(shift)
let difference = v(tia) - v(vrep)
print difference v(sig_ls) v(ref_ls) slope
print @m.xdcoc.xfol_sig.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdcoc.xfol_ref.msky130_fd_pr__pfet_01v8_lvt[id]
print v(outp) - v(outn)
.endc
.end
