* DCOC step of dcoc alone
* tia and vrep sit at 0.52 V, inside the 0.49 to 0.557 V that the chain gives them over the coarse
* settings. Each follower drives the two 200 kohm R1 paths of the converter, which end near vcm
* through R2, and the mirror is fed by a bias-block sink of W 4 um, L 4 um at half of 10 uA.

.param code = 0

* supply, enable and code bits
Vavdd avdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Vdcoc0 dcoc0_source 0 {vdd * (code - 2 * floor(code / 2))}
Vdcoc1 dcoc1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vdcoc2 dcoc2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vdcoc3 dcoc3_source 0 {vdd * floor(code / 8)}
Rdcoc0 dcoc0_source dcoc0 1k
Rdcoc1 dcoc1_source dcoc1 1k
Rdcoc2 dcoc2_source dcoc2 1k
Rdcoc3 dcoc3_source dcoc3 1k

* TIA output and replica
Vtia tia_source 0 0.52
Rtia tia_source tia 1k
Vrep vrep_source 0 0.52
Rrep vrep_source vrep 10k

* bias sink
Iref avdd ndiode 10u
xdiode_a ndiode ndiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_b ndiode ndiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink ibn ndiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* converter load, R1 then R2 to vcm on every path
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100
xr1_sp sig_ls mid_sp 0 sky130_fd_pr__res_high_po_0p69 l=422
xr2_sp mid_sp vcm 0 sky130_fd_pr__res_high_po_0p69 l=422
xr1_sn sig_ls mid_sn 0 sky130_fd_pr__res_high_po_0p69 l=422
xr2_sn mid_sn vcm 0 sky130_fd_pr__res_high_po_0p69 l=422
xr1_rp ref_ls mid_rp 0 sky130_fd_pr__res_high_po_0p69 l=422
xr2_rp mid_rp vcm 0 sky130_fd_pr__res_high_po_0p69 l=422
xr1_rn ref_ls mid_rn 0 sky130_fd_pr__res_high_po_0p69 l=422
xr2_rn mid_rn vcm 0 sky130_fd_pr__res_high_po_0p69 l=422

Xdut avdd 0 en tia vrep dcoc0 dcoc1 dcoc2 dcoc3 sig_ls ref_ls ibn dcoc

.control
set num_threads=1

* keep every code's ref_ls in the constant plot
setplot const
let levels = vector(16) * 0 - 1

* solve each code from a clean slate, so that a failed operating point leaves no old vector
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  destroy all
  op
  let const.levels[$code] = v(ref_ls)
  echo "code $code: ref_ls $&v(ref_ls) V, sig_ls $&v(sig_ls) V, ibn $&v(ibn) V"
end
setplot const

* stop if any code was not solved
let unsolved = 0
let k = 0
while k < 16
  if levels[k] < 0
    let unsolved = unsolved + 1
  end
  let k = k + 1
end
if unsolved > 0
  echo "dcoc_step: error, $&unsolved codes have no operating point"
  quit 1
end

* print the step between each pair of adjacent codes
let k = 0
while k < 15
  let step_mv = (levels[k + 1] - levels[k]) * 1000
  echo "codes $&k to next"
  print step_mv
  let k = k + 1
end
.endc
.end
