# Closed-loop peak at the lowest gain codes

At the lowest codes the differential transimpedance rose above its 1 kHz value before it rolled off. At ss, coarse 0 and fine 0 it peaked 4.7 dB near 280 kHz with the frame's 1 pF photodiode and 5.3 dB with 20 pF, 0.6 dB at tt, and not at all at ff. The converter's feedback pole now sits at 160 kHz, below that rise, and with no DC input the output stays flat at every code. With 10 uA of DC light at fine 0 it still peaks at ss: 4.49, 3.08 and 1.17 dB at coarse 0 to 2 with the 1 pF photodiode, and 4.91, 3.53 and 1.59 dB with 20 pF, which fails peak_1p at coarse 0 to 2 and peak_20p at coarse 0 and 1. Coarse 3 stays flat at ss, and every coarse setting stays flat at tt and ff. The cause of the lit peak has not been analysed, and it has no fix yet; the rows hold the dark case only. These lit figures come from a copy of the peak deck with idc = 10 uA and fine 0 only, run outside CI on commit c6c752e through `signoff sim` at tt, ss and ff (six blocks extracted, gain_ctrl and the regulator from their schematics), and read by the peak post's own peak_db.

## Measuring it

The peak bench runs every coarse setting at fine 0 and 15 with no DC input, with the frame's 1 pF at iin and again with 20 pF, from 100 Hz to 100 MHz. It reports the highest |outp - outn| over its 1 kHz value, so a flat or falling response gives 0 dB. The rows peak_1p and peak_20p allow 1 dB and 3 dB at tt, ss and ff.

Before the change, `signoff sim signoff/turia.toml peak --corner ss` gave the figures below (six blocks extracted, gain_ctrl and the regulator from their schematics; transimpedance at 1 kHz in brackets).

| coarse | fine 0, 1 pF | fine 0, 20 pF | fine 15, 1 pF and 20 pF |
|---|---|---|---|
| 0 | 4.74 dB (68.0 dBohm) | 5.27 dB | 0.00 and 0.00 dB |
| 1 | 3.90 dB (68.8 dBohm) | 4.55 dB | 0.00 and 0.00 dB |
| 2 | 2.77 dB (69.7 dBohm) | 3.61 dB | 0.00 and 0.21 dB |
| 3 | 1.43 dB (70.7 dBohm) | 2.54 dB | 0.01 and 0.00 dB |

## Cause

No loop makes the peak. Probe decks at ss, coarse 0 and fine 0 (copies of the peak deck with more probes, outside the project) showed the following:

- The TIA loop broken at iin, as the stab bench breaks it, is a clean one-pole response of 35.9 dB that crosses at 178 kHz with 86 degrees of margin.
- A 1 F capacitor on vreg, which removes the regulator's output impedance, leaves the peak at 4.70 dB. One on vg, which removes the gate bootstrap, leaves it at 4.77 dB.
- tia over the input current peaks 7.2 dB near 1 MHz, and v(iin) equals tia plus the input current times the string resistance R.

Above the loop's crossover the input current runs through the string, about 1.3 kohm at these codes, into the output impedance of stage 3 and its diode load at tia, which is about 3 kohm near 1 MHz at ss. tia then rises from R towards that impedance before the poles roll it off. The rise is largest where R is smallest against that impedance, which is coarse 0, fine 0 at ss, where the stages carry the least current. The same deck at fine 0 to 4 of coarse 0 shows the peak falling as R rises: 4.74, 2.26, 0.44, 0.00 and 0.00 dB at 68.0, 71.0, 73.9, 76.6 and 79.3 dBohm.

## Fix

Three levers act on the peak. A lower output impedance of stage 3 needs more current in stage 3 and a redrawn tia_core. A larger R at fine 0 costs THD at the lowest setting. A converter pole below the rise filters it at the output, where the rows read it. The last was chosen.

The MIM across each R2 of sdc_res and its twin in the + divider went from 1.25 pF (25 by 25 um) to 5 pF (50 by 50 um). With 200 kohm this puts the converter's pole at 160 kHz, about six times the 27 kHz that the highest setting reaches at ss, so the bandwidth barely moves. Before, the MIM matched the input-pair capacitance of the inverting node, which kept the feedback factor flat. The larger one keeps it flat as well, and it raises the feedback factor of the op-amp loop at high frequency from one half to 0.8. The op-amp's own margin in that loop (pm_loop of signoff/sdc_opamp.toml, whose bench now carries the 5 pF MIMs) falls from 67.2 to 60.4 degrees at ff. The internal node tia - vrep still rises above the TIA crossover at the lowest codes, but the converter no longer passes that rise.

Figures on the schematic of every block (`signoff sim CONFIG peak stab bw --corner C --schematic`, through a scratch configuration that points the schematics at copies of the changed blocks):

| corner | peak_1p | peak_20p | bw | pm_amp | pm_tia_20p |
|---|---|---|---|---|---|
| tt | 0.0035 dB | 0.0023 dB | 34.3 kHz | 63.8 deg | 61.0 deg |
| ss | 0.41 dB | 0.57 dB | 26.6 kHz | 59.4 deg | 61.6 deg |
| ff | 0.0023 dB | 0.0016 dB | 41.9 kHz | 60.0 deg | 55.5 deg |

At ss, 3.2 pF (40 by 40 um) left 1.89 dB with 1 pF, so 5 pF was taken. sdc_res grows from 10,539 to 23,660 um2, because its MIM column now stands beside the resistor array at twice the height. The drawn block passes its own configuration (`signoff run signoff/sdc_res.toml`), and the chain figures on the extracted blocks are in the README.

## Attempts on the ladder

Before the converter pole, the fine ladder of gain_ctrl was moved so that fine 0 lies higher above the diode copy and R at fine 0 rises. xls has only about 0.13 V across it at ss, so a head resistor above fine 0 was needed to hold the ladder current, and with it fine 15, at every corner. Each attempt was run with `signoff sim signoff/turia.toml peak thd --corner ss` on the ladder of that attempt.

| attempt | drop from fine 0 to the diode (tt) | transimpedance at ss | peak, 1 pF | peak, 20 pF | THD at ss |
|---|---|---|---|---|---|
| before | 462 kohm | 68.01 dBohm | 4.74 dB | 5.26 dB | -47.96 dBc |
| 1, shorter ladder, no head resistor | 300 kohm | 71.54 dBohm | 1.88 dB | | |
| 2, head resistor | 295 kohm | 74.47 dBohm | 0.19 dB | 0.68 dB | -35.54 dBc |
| 3, head resistor | 310 kohm | 73.76 dBohm | 0.57 dB | 1.12 dB | -36.81 dBc |

In attempt 1 the ladder current rose by 12 to 17%, which lowered R at every code, fine 15 too. The string at fine 0 runs with less overdrive as R rises, so THD at the lowest setting grew by about 11 dB. Attempt 3 met both rows at tt, ss and ff, with 0.81 dB to spare on THD at ss, and missed thd at the crossing ss_rc_low (-34.76 dBc). The ladder was therefore left as it was.
