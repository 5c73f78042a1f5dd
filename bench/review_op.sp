* Operating point of the chain
.param coarse_code=0 fine_code=0 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

.control
set num_threads=1

* print levels, stage currents and margins at each coarse setting
foreach coarse 0 1 2 3
  alterparam coarse_code = $coarse
  reset
  op
  echo "coarse $coarse"
  print v(iin) v(xafe.tia) v(xafe.vrep) v(xafe.vg) v(xafe.sig_ls) v(xafe.ref_ls) v(outp) v(outn)
  print @m.xafe.xtia.xn1.msky130_fd_pr__nfet_01v8[id] @m.xafe.xtia.xn3.msky130_fd_pr__nfet_01v8[id]
  print @m.xafe.xtia.xnr.msky130_fd_pr__nfet_01v8[id]
  print v(xafe.xgain.vtrip0) - v(xafe.vrep) v(servo) @m.xafe.xtia.xla.msky130_fd_pr__nfet_01v8[id]
  print @m.xafe.xdcoc.xfol_sig.msky130_fd_pr__pfet_01v8_lvt[id] @m.xafe.xdcoc.xfol_ref.msky130_fd_pr__pfet_01v8_lvt[id]
  print v(xafe.sig_ls) - v(xafe.tia) v(avdd) - v(xafe.sig_ls)
  let pair_margin_p = @m.xafe.xsdc.xamp_p.xin_n.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xsdc.xamp_p.xin_n.msky130_fd_pr__nfet_01v8[vdsat]
  let pair_margin_n = @m.xafe.xsdc.xamp_n.xin_n.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xsdc.xamp_n.xin_n.msky130_fd_pr__nfet_01v8[vdsat]
  print pair_margin_p pair_margin_n
  print -i(vavdd)
end
.endc
.end
