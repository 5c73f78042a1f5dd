# tia_core layout

The TIA core is drawn by layout/tia_core.tcl, a Magic script that places every device from the kit's generators (`magic::gencell sky130::...`) and wires them with hand-placed rectangles and vias. `make layout` runs it in batch and writes build/layout/tia_core.gds and build/layout/tia_core/tia_core.mag, and `make layout-png` renders doc/tia_core_layout.png from the GDS. Its drawing procedures are shared with the other drawn blocks in layout/primitives.tcl (doc/notes/layout-primitives.md).

![tia_core as drawn](../tia_core_layout.png)

## Floorplan

The cell covers 22,448 um2 (signoff's area figure in the CI run of commit 1ee9d30). It holds two rows of transistors and, to the right of the upper row, the feedback string and the three capacitors.

| region | contents, from left to right |
|---|---|
| lower row (NMOS) | Cf select inverter NMOS, enable inverter NMOS and input clamp, the stage 1 group (xn1, xnl1, xnr), the sink group (xla, xlb), stage 2 NMOS xn20 and xn21, stage 3 NMOS xn3 and the output diode xnl3, the Cf switch xsw_cf |
| upper row (PMOS) | Cf select inverter PMOS in an avdd well of its own, enable inverter PMOS with the headers of stage 1, its load and the replica in one avdd well, the three stage 1 PMOS wells (xpl1, xpr, xp1), the headers of stages 2 and 3 and the output diode in a second avdd well, the stage 2 chain, xp3 and xpl3 in their own wells |
| right of the upper row | string xs1 to xs4 in its isolated p-well, Cc (28 by 28 um), Cf (63.2 by 31.6 um) and the switched Cf xcfs (126.4 by 31.6 um) |

Every device has its gate contacts on top, so every source and drain leaves downwards. Sources and drains go down on metal1 to horizontal metal2 tracks below the row, and gates go up to metal2 tracks above it. Vertical metal3 lines join the tracks of the two rows, and metal4 reaches the MIM top plates. Each group sits in its own ring of taps (p taps to vss, n taps to the well's net) with metal1 on both sides.

The select inverter sits at the left end, next to the other control inputs, and its output cf_wide runs on a metal2 track under the lower row to the switch at the right end. cf_wide is static, so the track only adds about 11 fF to vrep and 20 fF to vss. fb reaches the switch from the right end of the Cf bottom plate, because the metal2 tracks between the rows are taken further left.

## Matching

| group | arrangement | why |
|---|---|---|
| xn1, xnr, xnl1 | 30 units of two 12.8 um fingers in the order A B C C B A, repeated five times, with a dummy unit at each end | the three devices share one centroid, so a gradient moves stage 1 and the replica alike |
| xla, xlb | eight 10 um fingers on one diffusion, whose drains alternate so that the fingers run A B B A A B B A, with a dummy unit at each end | n1 and vrep get the same load current from the one vload line |
| xpl1, xpr, xp1 | three identical wells side by side in one orientation, each with a dummy finger at both ends, the replica well next to the stage 1 well | each body is its own source rail, so the three cannot share a well or interleave |

Dummies tie every terminal to the well or substrate net, so LVS drops them. The sink size is set by sink_w, sink_l and sink_nf at the top of the script, as in the schematic. An odd sink_nf leaves the pattern one finger off centre.

## Well of the string

The four string segments sit in one p-well, which is tied to fb by its own ring of p taps. The p-well is isolated by a deep n-well drawn by the kit's `sky130::deep_nwell_draw`, whose n-well ring and n taps are tied to avdd on metal1. The extraction therefore finds no well net of its own, and LVS matches the schematic as written, with every string body on fb. The well junction appears in the extracted netlist as 48 fF between fb and avdd.

## Ports

Every port is a label on metal2 in the top cell.

| port | track |
|---|---|
| avdd | header sources, left end of the upper row |
| vss | source track under the lower row |
| en | enable inverter gates, left end |
| iin | stage 1 NMOS gate track above the lower row |
| tia | line under the capacitors |
| vrep | replica drain track under its well |
| vg | string gate track |
| vload | sink gate track |
| fb | line from the string end to Cf |
| cf_narrow | select inverter gate track, left end |

## Checks

`signoff run signoff/tia_core.toml` gives SIGNOFF PASS on this layout: no DRC error in Magic's full rules or in the kit's KLayout deck (antenna and density rules are not run), an LVS match in netgen, and the planted fault (a missing via on a replica drain) caught by LVS. The extracted netlist carries 950 fF of wiring capacitance in all (1,309 fF with the switched Cf, most of it the MIM overlap below). On the input side the largest loads are 51 fF from iin to vss and 48 fF from fb to avdd (the string's well), against the 20 fF estimate of the schematic. Magic also reports the metal4 over metal3 overlap of each MIM as wiring beside the device, 88 fF across Cc, 177 fF across Cf and 173 fF across xcfs, about 5% of each capacitor.

The trip difference row (bench tia_offset, |iin - vrep| with the loop closed, limit 10 mV) sets each sink to the load that the servo gives in the chain at that coarse setting and corner, through a diode of the sink size. It gives these values in mV.

| coarse load | schematic tt | layout tt | schematic ss | layout ss | schematic ff | layout ff |
|---|---|---|---|---|---|---|
| 3 (7.7, 3.6, 13.5 uA) | 0.34 | 0.34 | 1.76 | 0.60 | 1.57 | 0.88 |
| 2 (16.5, 8.1, 27.7 uA) | 0.87 | 0.87 | 2.42 | 0.62 | 2.89 | 1.80 |
| 1 (22.2, 11.1, 36.9 uA) | 1.76 | 1.76 | 3.05 | 0.43 | 4.96 | 3.29 |
| 0 (26.1, 13.2, 43.2 uA) | 3.02 | 3.02 | 3.42 | 0.08 | 7.83 | 5.44 |

The difference grows with the load because the loop holds the stage-1 drain at the trip point of stage 2, while the replica's drain follows its gate down, so the two NMOS devices see different drain voltages. An earlier form of the bench held the sink gates at four fixed voltages at every corner, which loaded stage 1 far beyond the servo's range at ff (72 uA, iin near 0.13 V) and below it at tt.

The schematic and the layout agree at tt and differ at ss and ff, although the extraction adds only capacitance. The layout draws every finger as a device of its own, and the kit's corner models shift a multi-finger instance differently from the same fingers drawn apart. A 12.8 um by 2 um NMOS at 0.55 V, ss and -20 C carries 6.42 uA per 20 fingers as one `nf=20` instance and 6.37 uA as 20 single fingers, and the two agree at tt.

## Failures met while drawing

| failure | cause | fix |
|---|---|---|
| 54 Magic errors, metal1 spacing (met1.2), at the gate to drain ties of the diode units | the generator's box is not centred on the diffusion when only top gate contacts are drawn, so placing by the box centre put every device 0.155 um low | devices are placed by the lower edge of the box, which sits 0.13 um below the diffusion for an NMOS and 0.31 um for a PMOS (its n-well) |
| LVS, en_n and en open at the enable inverter PMOS | two tracks were drawn from the vertical line towards the wrong side of the PMOS contacts | the tracks now run from the vertical line to the contact |
| LVS refused the schematic | the estimated wire loads cw_iin, cw_tia, cw_vrep and cw_vg are ideal capacitors | removed from spice/tia_core.spice, the extraction supplies the wiring |
| Magic could not write a cell "(UNNAMED)" | the empty startup cell was still loaded when every cell was saved | the script deletes it after loading tia_core |

Two traps are avoided in the script. The MIM generator clamps a side to 30 um, so Cf and xcfs are placed with wmax and lmax raised to their sides. LVS drops a shorted dummy only when its gate is tied as well, so every dummy gate goes to the ring.

The figures come from extracted layout and schematic runs of `signoff run signoff/tia_core.toml` and `signoff sim signoff/tia_core.toml tia_offset --schematic` on the tree before the switched Cf. On the layout with the switched Cf, `signoff sim signoff/tia_core.toml tia_offset --corner tt,ss,ff` gives the same layout values to 0.01 mV, and the wiring figures come from `signoff extract signoff/tia_core.toml tia_core`. `signoff run signoff/tia_core.toml` was not rerun whole on it.
