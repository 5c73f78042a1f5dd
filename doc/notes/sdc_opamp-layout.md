# sdc_opamp layout

The converter op-amp is drawn by layout/sdc_opamp.tcl, a Magic script that places every device from the kit's generators and wires them with hand-placed rectangles and vias through the shared procedures of layout/primitives.tcl. `make build/layout/sdc_opamp.gds` runs it in batch and writes build/layout/sdc_opamp.gds and build/layout/sdc_opamp/sdc_opamp.mag. The Miller capacitor's sides are set by cc_w and cc_l at the top of the script, as in the schematic.

## Floorplan

The cell covers 8,334 um2 (184.4 by 45.2 um). It holds a lower row of NMOS devices, an upper row of PMOS devices and, right of both, the zero resistor and the 39 by 39 um Miller capacitor.

| region | contents, from left to right |
|---|---|
| lower row (NMOS) | one ring with the enable inverter NMOS, the pull-down xpull, the output sink xout_n, the bias diode xbias and the tail xtail; one ring with the input pair and its two dummies |
| upper row (PMOS) | enable inverter PMOS and the four-finger header in one avdd well above the mirror ring; the load mirror with its dummies and the output PMOS in one avdd well above the right half of the pair |
| right of the rows | xrz standing upright, then xcc with its bottom plate on out and its top plate on comp |

As in tia_core, every gate contact is on top, sources and drains go down on metal1 to metal2 tracks below each row, gates go up to metal2 tracks above it, and metal3 risers join the rows. The tail runs on one track from xtail along every even contact of the pair. out runs on the lowest track from the sink under the whole pair to the capacitor, and a riser right of the pair brings the output PMOS drain down to it. stage1 runs from the load drains along the track under the upper row to the output PMOS gate and to the top of xrz, and comp runs under the capacitor from the foot of xrz to the top plate.

## Matching

| group | arrangement | why |
|---|---|---|
| xin_n, xin_p | one diffusion of 40 fingers of 10 um with the tail on every even contact, the 20 drains in the order A B B A five times over, a two-finger dummy at each end | both devices have their centroid in the middle of the row, so a gradient along it moves both alike, and every active finger has a neighbour of the same kind |
| xload_d, xload_o | one diffusion of four fingers of 2 um in the order A B B A, xload_o on the two outer drains and the diode xload_d on the middle one, with a dummy finger at each end | the mirror has one centroid and its two halves see the same edges |
| xbias, xtail, xout_n | one ring, every finger 4 by 2 um and in one orientation, the bias diode between the sink and the tail | both copies lie beside their reference |

Every dummy has its gate, source and drain tied to its ring, so LVS drops it. The dummy between the loads and the output PMOS is tied to the avdd track directly, because a strap to the ring side would run under the output PMOS contacts.

## Ports

Every port is a label on metal2 in the top cell.

| port | track |
|---|---|
| avdd | avdd track under the upper row, left end |
| vss | vss track under the lower row, left end |
| en | enable inverter gate track, left end |
| inp | gate track of the B fingers above the pair |
| inn | gate track of the A fingers above the pair |
| out | lowest track, right of the pair |
| ibp | mirror gate track above the left ring |

## Checks

`signoff run signoff/sdc_opamp.toml -j 2` gives SIGNOFF PASS: no DRC error in Magic's full rules or in the kit's KLayout deck (antenna and density rules are not run), an LVS match, the margin row met at tt, ss and ff, and the planted fault caught. The extracted netlist carries 473 fF of wiring capacitance. Of that, 133 fF lies across the Miller capacitor (the metal4 over metal3 overlap, 4.3% of 3.07 pF) and 40 fF from out to vss. Each input carries 17 to 18 fF to vss, 14.5 fF to the tail and 15 fF to its own drain, and the two inputs see 7 fF between their gate tracks.

The margin row (bench sdc_opamp_margin, at least 50 degrees) closes the op-amp as the positive converter half does: R1 = R2 = 200 kohm of res_high_po with the 1.25 pF MIMs across R2 and its twin, sig_ls and ref_ls at the chain's DCOC levels of the corner through 1.8 kohm, and the output through the clamp's series gate into 2 pF, with the estimated straps of sdc and the front end. The loop is broken at the output by a voltage and a current probe, as in the chain's stab bench. 50 degrees is the margin that the chain holds every amplifier loop to. The values in degrees are at outputs of 0.55, 0.9 and 1.25 V.

| corner | schematic | extracted layout |
|---|---|---|
| tt | 72.78, 73.24, 73.64 | 72.62, 73.07, 73.48 |
| ss | 78.30, 78.91, 77.82 | 78.14, 78.71, 77.57 |
| ff | 67.55, 67.95, 68.37 | 67.22, 67.64, 68.08 |

The extracted layout crosses unity 6 to 7% lower (1.79 to 2.26 MHz) and keeps 0.2 to 0.3 degrees less, mostly because of the overlap capacitance across Cc. The schematic figures come from `signoff sim signoff/sdc_opamp.toml sdc_opamp_margin --corner tt,ss,ff --schematic`, and the layout figures from the sign-off run.

The planted fault (tests/faults/sdc_opamp_miller_placeholder.patch) leaves xcc at a 4 by 4 um placeholder in the schematic and in the script alike, so LVS still matches. The margin row catches it at -35 to -18 degrees.

## Failures met while drawing

| failure | cause | fix |
|---|---|---|
| the placeholder capacitor would have shorted comp to out | the top plate was reached 6 um inside the capacitor, which lies beyond a 4 um placeholder and on the metal4 strip that the generator draws to the bottom plate at its right side | the top plate is reached inside the capacitor's own width, at most 6 um in |
| the schematic's loads and header did not have the drawn fingers | xload_d and xload_o were single fingers of W 4 and xhdr one of W 20, which LVS accepts as parallel fingers but which simulate in another bin | the schematic gives them nf=2 and nf=4, as drawn |

The first build had no DRC or LVS error. The bench sets each measured value to one that a measure cannot give before it runs, because a failed `meas` leaves the old value, and it stops with an error if the loop has no gain at 10 Hz or no unity crossing.
