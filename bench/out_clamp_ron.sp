* Series gate resistance of out_clamp
* Each op-amp output reaches the clamp through its closed-loop output impedance, and each pin
* carries the 2 pF sampling capacitor. The clamp pin comes from the sequencer at the supply.
* With the clamp released, an AC current into one pin at 1 kHz flows back through its series
* gate, and the voltage across the gate gives its resistance.

.param level = 0.9

* supply, clamp released and the common-mode reference through 100 ohm
Vavdd avdd 0 {vdd}
Vclamp clamp_source 0 0
Rclamp clamp_source clamp 1k
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100

* op-amp outputs at the output level
Vsource_p outp_source 0 {level}
Rsource_p outp_source outp_i 100
Vsource_n outn_source 0 {level}
Rsource_n outn_source outn_i 100

Xdut avdd 0 clamp outp_i outn_i vcm outp outn out_clamp

* sampling capacitors, the pin straps and the test currents
Coutp outp 0 2p
Coutn outn 0 2p
Cw_outp outp 0 50f
Cw_outn outn 0 50f
Itest_p 0 outp dc 0 ac 0
Itest_n 0 outn dc 0 ac 0

.control
set num_threads=1

* print each gate's resistance at the bottom, the middle and the top of the output range
foreach level 0.55 0.9 1.25
  alterparam level = $level
  reset
  op

  * stop unless the series gates are on and the shunt gates off
  let series_on = v(xdut.series_on)
  let shunt_on = v(xdut.shunt_on)
  if series_on < 0.9 * v(avdd)
    echo "out_clamp_ron: error: series_on at $&series_on V with the clamp released"
    quit 1
  end
  if shunt_on > 0.1 * v(avdd)
    echo "out_clamp_ron: error: shunt_on at $&shunt_on V with the clamp released"
    quit 1
  end
  echo "level $level V: outp $&v(outp) V, outn $&v(outn) V"

  * inject into outp, then into outn
  alter @itest_p[acmag] = 1
  ac lin 1 1k 1k
  let ron_kohm = mag(v(outp) - v(outp_i)) / 1000
  print ron_kohm
  alter @itest_p[acmag] = 0

  alter @itest_n[acmag] = 1
  ac lin 1 1k 1k
  let ron_kohm = mag(v(outn) - v(outn_i)) / 1000
  print ron_kohm
  alter @itest_n[acmag] = 0
end
.endc
.end
