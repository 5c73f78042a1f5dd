# bias layout

The bias mirrors are drawn by layout/bias.tcl, a Magic script that places every device from the kit's generators and wires them with hand-placed rectangles and vias. `make build/layout/bias.gds` runs it in batch and writes build/layout/bias.gds and build/layout/bias/bias.mag.

## Floorplan

The cell covers 2,609 um2 (81.5 by 32.0 um) in two rows. Sources and drains go down on metal1 to metal2 tracks below each row, gates go up to metal2 tracks above it, and metal3 trunks at both ends join the tracks of the two rows.

| region | contents, from left to right |
|---|---|
| lower row (NMOS) | enable inverter NMOS xinv_n, power-down pull xoff_n and input switch xsw_in (two fingers of W 3) in one tap ring, then the mirror row in a second |
| upper row (PMOS) | enable inverter PMOS xinv_p, power-down pull xoff_p, the five headers (W 4, L 0.5) and the lvt mirror row, all in one n-well tied to avdd |
| left end | trunks of en and en_n |
| right end | trunks of ndiode and pdiode |

Every PMOS body is avdd, so one well holds the standard-threshold devices and the lvt mirror, with 1.8 um between the last header and the first lvt unit. The schematic keeps its W 4 and W 8 devices, and LVS merges the parallel units of the layout into them.

## Matching

| group | arrangement | why |
|---|---|---|
| NMOS mirror | ten single-finger units of W 2, L 4 in the order A B C D E E D C B A (xsink_gc, xsink_dcoc, xsink_feed, xdiode_a, xdiode_b), the right half mirrored with drain and source swapped, a dummy unit at each end | every sink has its centroid on that of the two diode units, so a gradient moves the input and each output alike |
| PMOS mirror | ten single-finger lvt units of W 4, L 4 in the order A B C D E E D C B A (xsource_gc, xsource_opp, xsource_opn, xsource_reg, xpdiode), mirrored in the same way, a dummy unit at each end | every source has its centroid on the diode's |
| headers | five W 4 units side by side in the well, next to the mirror row | each drops about 10 mV, so they are matched by size and orientation and not interleaved |

Dummies tie every terminal to the ring or well net, so LVS drops them. The left PMOS dummy has the headers between it and the well's side, so it goes down to the avdd track beside it.

## Ports

Every port is a label on a metal2 track, at its left end.

| port | track |
|---|---|
| avdd | header sources, between the rows |
| vss | sources of the lower row, under it |
| ibias | input switch sources, under the lower row |
| en | gates of the enable inverter PMOS and of xoff_p, above the upper row |
| ibn_gc, ibn_dcoc | sink drains, under the lower row |
| ibp_gc, ibp_opp, ibp_opn, ibp_reg | source drains, between the rows |

## Checks

`signoff run signoff/bias.toml` gives SIGNOFF PASS: no DRC error in Magic's full rules or in the kit's KLayout deck (antenna and density rules are not run), an LVS match, and the mirror row met at tt, ss and ff. The extracted netlist carries 236 fF of wiring capacitance, the largest parts being 69 fF between avdd and vss, 31 fF from ndiode to vss and 16 fF from pdiode to vss.

The mirror row (bench bias_mirror, limit 5%) feeds ibias from the chain's 10 uA reference with its compliance to avdd, raises en after 1 us and averages every output current from 40 to 60 us of a transient. Each output is held by a source at its level in the chain at coarse 0, and its current is compared with half the input. ibn_dcoc scales the DCOC step, which stands at 3.09 mV against 3.5 mV, and ibp_opp and ibp_opn bias the converter op-amps, whose noise sits 3% under its share, so 5% keeps both inside their room.

| output | level tt, ss, ff (V) | schematic tt | layout tt | schematic ss | layout ss | schematic ff | layout ff |
|---|---|---|---|---|---|---|---|
| ibp_gc | 0.580, 0.626, 0.529 | 1.67 | 1.61 | 0.24 | 0.19 | 2.97 | 2.95 |
| ibn_gc | 0.949, 0.790, 1.122 | 0.73 | 0.71 | 0.06 | 0.01 | 1.30 | 1.31 |
| ibn_dcoc | 1.105, 0.862, 1.363 | 1.24 | 1.23 | 0.34 | 0.30 | 1.98 | 2.01 |
| ibp_opp | 0.696, 0.735, 0.654 | 1.46 | 1.42 | 0.01 | 0.01 | 2.77 | 2.78 |
| ibp_opn | 0.696, 0.735, 0.654 | 1.46 | 1.42 | 0.01 | 0.01 | 2.77 | 2.78 |
| ibp_reg | 0.744, 0.776, 0.711 | 1.37 | 1.34 | 0.08 | 0.09 | 2.68 | 2.70 |

The errors are in %. At tt and ff every output reads high, because each output sits at a larger drain-source voltage than its diode, most of all at ff, where ibn_dcoc sits at 1.36 V against the NMOS diode's 0.71 V and the PMOS sources see 1.2 to 1.4 V across them against the PMOS diode's 0.66 V. At ss the levels lie close to the diodes' and the errors nearly vanish. The layout stays within 0.06 points of the schematic, although it draws each device as units of half the width.

The levels come from an operating point of the schematic chain at tt, ss and ff (within 1 mV between coarse 0 and coarse 3). The schematic figures come from `signoff sim signoff/bias.toml bias_mirror --schematic --corner tt,ss,ff` and the layout figures from the signoff run. The extracted netlist and the schematic were also run in plain ngspice with the model checks on at ss and ff, and no device bin was rejected.

## Failures met while drawing

| failure | cause | fix |
|---|---|---|
| 4 Magic errors, metal1 spacing (met1.2), at the gate pads of the two xsink_feed units | their drains were sent to the upper row's pdiode track, so each metal1 line ran up through its own unit past the gate pad | the lower row has a pdiode track of its own, joined to the upper row's by the pdiode trunk |
