* Trip difference of tia_core, stage 1 against the replica
* The loop is closed (fb on iin) and only the 1 pF photodiode holds the input. A kit nfet of the
* sink size, diode-connected, sets vload from a bench current, so each sink carries about that
* current. vg sits at its fine 15 level at tt, vtrip0 (0.51 V) plus the 0.39 V of the gain_ctrl
* diode. The core runs from the regulated rail of the chain, 12/7 of the 0.9 V vcm, and the enable
* comes at the corner's supply as from the sequencer.

* pick the sink currents of the corner
* These are the loads that the servo sets in the chain at coarse 3 to 0 (review_op on the
* schematic, with the regulated rail). They differ about three times between ss and ff, so the
* supply of the corner picks its own list.
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
.param typical = {1 - slow - fast}
.param load3 = {slow * 1.8u + typical * 3.4u + fast * 5.6u}
.param load2 = {slow * 4.5u + typical * 8.1u + fast * 12.9u}
.param load1 = {slow * 6.3u + typical * 11.3u + fast * 17.8u}
.param load0 = {slow * 7.6u + typical * 13.5u + fast * 21.2u}
.param coarse_load = 3
.param sink_current = {coarse_load == 3 ? load3 : coarse_load == 2 ? load2 : coarse_load == 1 ? load1 : load0}

Vrail vreg 0 {0.9 * 12 / 7}
Ven en_source 0 {vdd}
Ren en_source en 1k
Vvg vg_source 0 0.90
Rvg vg_source vg 10k
Iload vreg vload {sink_current}
xdiode vload vload 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72
Cpd iin 0 1p

* cf_narrow as the chain sets it at fine 15, high at coarse 2 and 3
Vcf_narrow cf_narrow_source 0 {vdd * floor(coarse_load / 2)}
Rcf_narrow cf_narrow_source cf_narrow 1k

Xdut vreg 0 en iin tia vrep vg vload iin cf_narrow tia_core

.control
set num_threads=1

* print the trip difference at each coarse load
foreach coarse 3 2 1 0
  alterparam coarse_load = $coarse
  reset
  op
  let offset_mv = abs(v(iin) - v(vrep)) * 1000
  echo "coarse $coarse load, $&@iload[dc] A: iin $&v(iin) V, vrep $&v(vrep) V, tia $&v(tia) V, vload $&v(vload) V"
  print offset_mv
end
.endc
.end
