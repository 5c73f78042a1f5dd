* Trip difference of tia_core, stage 1 against the replica
* The loop is closed (fb on iin) and only the 1 pF photodiode holds the input. The sink gate
* levels give about 0.5, 5, 20 and 45 uA in each sink at tt, and stay fixed at every corner.
* vg sits at its fine 15 level at tt, vtrip0 (0.54 V) plus the 0.39 V of the gain_ctrl diode.
.param vload_level=0.46

Vavdd avdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Vvg vg_source 0 0.92
Rvg vg_source vg 10k
Vvload vload_source 0 {vload_level}
Rvload vload_source vload 10k
Cpd iin 0 1p

Xdut avdd 0 en iin tia vrep vg vload iin tia_core

.control
set num_threads=1

* print the trip difference at each sink level
foreach level 0.46 0.56 0.63 0.68
  alterparam vload_level = $level
  reset
  op
  let offset_mv = abs(v(iin) - v(vrep)) * 1000
  echo "vload $level V: iin $&v(iin) V, vrep $&v(vrep) V, tia $&v(tia) V"
  print offset_mv
end
.endc
.end
