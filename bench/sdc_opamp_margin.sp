* Loop margin of sdc_opamp in the converter's feedback
* The op-amp closes as the positive converter half does in sdc: R1 = R2 = 200 kohm of
* res_high_po with the 1.25 pF MIMs across R2 and its twin, and the output through the
* clamp's series gate into the 2 pF pin. The loop is broken at the output by a voltage and a
* current probe (Middlebrook's double injection), as the chain's stab bench breaks it.

* pick the converter input level of the corner
* sig_ls and ref_ls sit at the DCOC follower levels of the chain (review_op on the schematic,
* every coarse code), which move with the PMOS threshold.
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
.param typical = {1 - slow - fast}
.param level = {slow * 1.18 + typical * 0.98 + fast * 0.75}
.param swing = 0

* supply, enable and bias current as the bias block gives them
Vavdd avdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Ibias avdd ibp 5u
Cw_ibp ibp 0 40f

* DCOC follower outputs through their 1/gm, so outp_i = vcm + swing
Vsig sig_source 0 {level + swing}
Rsig sig_source sig_ls 1.8k
Vref ref_source 0 {level}
Rref ref_source ref_ls 1.8k
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100

* resistor network as in sdc_res
xr1_p sig_ls inp 0 sky130_fd_pr__res_high_po_0p69 l=422
xr2_p inp vcm 0 sky130_fd_pr__res_high_po_0p69 l=422
xr1_n ref_ls inn 0 sky130_fd_pr__res_high_po_0p69 l=422
xr2_n outp_i inn 0 sky130_fd_pr__res_high_po_0p69 l=422
xc2_p inp vcm sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2_n outp_i inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50

Xdut avdd 0 en inp inn out_a ibp sdc_opamp

* loop probes, load side on the + node
Vprobe outp_i out_a dc 0 ac 0
Iprobe 0 outp_i dc 0 ac 0

* series gate on and shunt gates off, as out_clamp holds them once ready
xseries_n outp_i avdd outp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xseries_p outp_i 0 outp avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xshunt_n outp 0 vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshunt_p outp avdd vcm avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated straps of sdc and the front end, and the sampling capacitor
Cw_outp_i outp_i 0 65f
Cw_sig sig_ls 0 20f
Cw_ref ref_ls 0 20f
Cw_vcm vcm 0 80f
Cw_outp outp 0 50f
Cpin outp 0 2p

.control
set num_threads=1

* print the margin at the bottom, the middle and the top of the output range
foreach swing -0.35 0 0.35
  alterparam swing = $swing
  reset
  op
  echo "swing $swing V: outp_i $&v(outp_i) V, inp $&v(inp) V, stage1 $&v(xdut.stage1) V"

  * inject a voltage, then a current, at the output
  alter @vprobe[acmag] = 1
  ac dec 20 10 1g
  let voltage_gain = -v(out_a) / v(outp_i)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 10 1g
  alter @iprobe[acmag] = 0
  let driver_current = -i(vprobe)
  let current_gain = -driver_current / (driver_current + 1)
  let gain_v = {$voltage_plot}.voltage_gain
  let loop_gain = (gain_v * current_gain - 1) / (gain_v + current_gain + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi

  * stop unless the loop is a negative-feedback loop with gain at low frequency
  if loop_db[0] < 20
    echo "sdc_opamp_margin: error: loop gain $&loop_db[0] dB at 10 Hz, the loop is open"
    quit 1
  end
  if abs(loop_phase[0]) > 45
    echo "sdc_opamp_margin: error: loop phase $&loop_phase[0] deg at 10 Hz, not negative feedback"
    quit 1
  end

  * A failed meas leaves the vector as it was, so each starts from a value that it cannot give.
  let f_unity = 0
  meas ac f_unity when loop_db=0 fall=1
  if f_unity <= 0
    echo "sdc_opamp_margin: error: no unity crossing of the loop gain"
    quit 1
  end
  let phase_unity = 1000
  meas ac phase_unity find loop_phase at=$&f_unity
  if phase_unity > 360
    echo "sdc_opamp_margin: error: no loop phase at the unity crossing"
    quit 1
  end
  let pm_deg = 180 + phase_unity
  echo "swing $swing V: unity crossing at $&f_unity Hz"
  print pm_deg
end
.endc
.end
