* Resistor ratios of sdc_res at the working levels
* The four op-amp inputs are held by sources at the level that each closed loop holds, so their
* currents show every resistor. Each outer port is then raised by 10 mV in turn, and the current
* that it adds at an op-amp input is the conductance of the one resistor between the two.

* pick the level of sig_ls and ref_ls of the corner
* These are the follower outputs of the chain in the dark (review_op on the schematic, 0.95 to
* 1.03 V at tt, 1.17 to 1.23 V at ss and 0.72 to 0.81 V at ff over the coarse codes).
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
.param typical = {1 - slow - fast}
.param level = {slow * 1.20 + typical * 0.99 + fast * 0.76}
.param signal = 0
.param bump_sig = 0 bump_ref = 0 bump_vcm = 0 bump_outp = 0 bump_outn = 0

* drive sig_ls and ref_ls as the followers do (1/gm of 0.54 mS) and vcm as the pin does
Vsig sig_source 0 {level + signal / 2 + bump_sig}
Rsig sig_source sig_ls 1.85k
Vref ref_source 0 {level - signal / 2 + bump_ref}
Rref ref_source ref_ls 1.85k
Vvcm vcm_source 0 {0.9 + bump_vcm}
Rvcm vcm_source vcm 100

* hold the outputs where the op-amps put them, twice the input difference about vcm
Voutp outp_source 0 {0.9 + signal + bump_outp}
Routp outp_source outp_i 100
Voutn outn_source 0 {0.9 - signal + bump_outn}
Routn outn_source outn_i 100

* hold the op-amp inputs at the level of each + divider
Vinp_p inp_p 0 {(level + signal / 2 + 0.9) / 2}
Vinn_p inn_p 0 {(level + signal / 2 + 0.9) / 2}
Vinp_n inp_n 0 {(level - signal / 2 + 0.9) / 2}
Vinn_n inn_n 0 {(level - signal / 2 + 0.9) / 2}

Xdut 0 sig_ls ref_ls vcm outp_i outn_i inp_p inn_p inp_n inn_n sdc_res

.control
set num_threads=1

* print the ratio error of the four pairs, in the dark and with 0.2 V of signal
foreach input 0 0.2
  alterparam signal = $input
  reset
  op
  set base = $curplot
  echo "signal $input V: sig_ls $&v(sig_ls) V, ref_ls $&v(ref_ls) V, vcm $&v(vcm) V, outp_i $&v(outp_i) V, outn_i $&v(outn_i) V"

  * raise sig_ls, which feeds R1 of the + divider p and R1 of the feedback pair n
  alterparam bump_sig = 0.01
  reset
  op
  set bumped = $curplot
  setplot const
  let dv = {$bumped}.v(sig_ls) - {$base}.v(sig_ls)
  let g_r1_pp = ({$bumped}.vinp_p#branch - {$base}.vinp_p#branch) / dv
  let g_r1_nn = ({$bumped}.vinn_n#branch - {$base}.vinn_n#branch) / dv
  alterparam bump_sig = 0

  * raise ref_ls, which feeds R1 of the feedback pair p and R1 of the + divider n
  alterparam bump_ref = 0.01
  reset
  op
  set bumped = $curplot
  setplot const
  let dv = {$bumped}.v(ref_ls) - {$base}.v(ref_ls)
  let g_r1_pn = ({$bumped}.vinn_p#branch - {$base}.vinn_p#branch) / dv
  let g_r1_np = ({$bumped}.vinp_n#branch - {$base}.vinp_n#branch) / dv
  alterparam bump_ref = 0

  * raise vcm, the far end of R2 in both + dividers
  alterparam bump_vcm = 0.01
  reset
  op
  set bumped = $curplot
  setplot const
  let dv = {$bumped}.v(vcm) - {$base}.v(vcm)
  let g_r2_pp = ({$bumped}.vinp_p#branch - {$base}.vinp_p#branch) / dv
  let g_r2_np = ({$bumped}.vinp_n#branch - {$base}.vinp_n#branch) / dv
  alterparam bump_vcm = 0

  * raise each output, the far end of R2 in its feedback pair
  alterparam bump_outp = 0.01
  reset
  op
  set bumped = $curplot
  setplot const
  let g_r2_pn = ({$bumped}.vinn_p#branch - {$base}.vinn_p#branch) / ({$bumped}.v(outp_i) - {$base}.v(outp_i))
  alterparam bump_outp = 0
  alterparam bump_outn = 0.01
  reset
  op
  set bumped = $curplot
  setplot const
  let g_r2_nn = ({$bumped}.vinn_n#branch - {$base}.vinn_n#branch) / ({$bumped}.v(outn_i) - {$base}.v(outn_i))
  alterparam bump_outn = 0

  * The difference over the mean equals R2/R1 - 1 to first order and stays finite when a
  * resistor is missing.
  let ratio_err_pct = 100 * abs(g_r1_pp - g_r2_pp) / (abs(g_r1_pp + g_r2_pp) / 2)
  echo "+ divider p: R1 $&g_r1_pp S, R2 $&g_r2_pp S"
  print ratio_err_pct
  let ratio_err_pct = 100 * abs(g_r1_pn - g_r2_pn) / (abs(g_r1_pn + g_r2_pn) / 2)
  echo "feedback pair p: R1 $&g_r1_pn S, R2 $&g_r2_pn S"
  print ratio_err_pct
  let ratio_err_pct = 100 * abs(g_r1_np - g_r2_np) / (abs(g_r1_np + g_r2_np) / 2)
  echo "+ divider n: R1 $&g_r1_np S, R2 $&g_r2_np S"
  print ratio_err_pct
  let ratio_err_pct = 100 * abs(g_r1_nn - g_r2_nn) / (abs(g_r1_nn + g_r2_nn) / 2)
  echo "feedback pair n: R1 $&g_r1_nn S, R2 $&g_r2_nn S"
  print ratio_err_pct
end
.endc
.end
