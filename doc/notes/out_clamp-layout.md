# out_clamp layout

The output clamp is drawn by layout/out_clamp.tcl, a Magic script that places every device from the kit's generators and wires them through the shared procedures of layout/primitives.tcl. `make build/layout/out_clamp.gds` runs it in batch and writes build/layout/out_clamp.gds and build/layout/out_clamp/out_clamp.mag.

## Floorplan

The cell covers 1,217 um2 (38.5 by 31.6 um). It holds a lower row of NMOS devices and an upper row of PMOS devices, each in three rings: the switches of the p side on the left, the break-before-make logic in the middle and the switches of the n side on the right.

| region | contents |
|---|---|
| middle | seven columns, each an NMOS under its PMOS, in the order of the chain: clamp inverter, series NOR, series inverter, series delay, shunt NOR, shunt inverter, shunt delay |
| each side | the series gate next to the middle and the shunt gate outside it, NMOS in the lower row and lvt PMOS above it, then three risers for the input, the pin and vcm |

Each NOR is one diffusion of two fingers, in parallel in the NMOS and in series in the PMOS, so the node between the stacked PMOS fingers needs no wire. Every column's output has one metal3 riser to its right that joins its two drains and the gate tracks of the columns that it drives. The four switch controls (series_on, shunt_on, series_n, shunt_n) run on their own tracks across the whole cell, above each row. vcm runs on the lowest track under the whole cell and reaches each shunt gate through the riser of its side.

## Matching

| group | arrangement | why |
|---|---|---|
| p side and n side | the switches, their rings, tracks and risers drawn by one procedure whose x coordinates are mirrored about the centre line, the input contact nearer the centre on both sides | outp and outn see the same gate overlap, junctions and wiring, so the clamp adds no difference between them and moves both pins alike when it opens or closes |

The logic in the middle is not symmetric, but no signal track of a side enters it. The extraction gives each pin 10.12 fF of wiring in all and each input 8.13 to 8.16 fF, with 4.16 fF between each input and its pin, 3.13 fF from each pin to vcm and 0.81 fF from each pin to avdd on both sides. The small differences come from the logic next to each side (0.09 fF from outp_i to clamp on the left, 0.17 fF from outn_i to shunt_late on the right).

## Ports

Every port is a label on metal2 in the top cell.

| port | track |
|---|---|
| avdd | avdd track under the upper row |
| vss | vss track under the lower row |
| clamp | clamp gate track left of the logic |
| outp_i, outn_i | input track of each side, beside its risers |
| vcm | lowest track, at the centre line |
| outp, outn | pin track of each side, beside its risers |

## Checks

`signoff run signoff/out_clamp.toml -j 2` gives SIGNOFF PASS: no DRC error in Magic's full rules or in the kit's KLayout deck (antenna and density rules are not run), an LVS match and the resistance row met at tt, ss and ff. The extracted netlist carries 127 fF of wiring capacitance. No fault is planted for this block.

The resistance row (bench out_clamp_ron, at most 20 kohm) holds both inputs at one level through 100 ohm, releases the clamp, loads each pin with 2 pF, and injects a 1 kHz current into one pin at a time. The limit follows from the chain. The series gate lies outside the op-amp loop, so its thermal noise reaches the pins whole. At 20 kohm and 85 C the two gates give 14 nV/rtHz referred to tia - vrep, under a tenth of the converter's 150 nV/rtHz share. With the 2 pF pin the time constant is then 41 ns, which settles to 0.1% in 0.3 us of the 2 us between unclamp and ready and leaves the 20 kHz band untouched. The values in kohm are at 0.55, 0.9 and 1.25 V, the same on both sides.

| corner | schematic | extracted layout |
|---|---|---|
| tt | 0.35, 0.99, 0.83 | 0.35, 0.99, 0.83 |
| ss | 0.49, 2.79, 0.90 | 0.49, 2.79, 0.90 |
| ff | 0.29, 0.49, 0.79 | 0.29, 0.49, 0.79 |

The resistance is highest in the middle of the range, where neither gate is fully on, and at ss. Note that the extraction gives capacitance only, so the layout cannot move this figure, and the row guards the device sizes and their connection rather than the drawing. The schematic figures come from `signoff sim signoff/out_clamp.toml out_clamp_ron --corner tt,ss,ff --schematic`, and the layout figures from the sign-off run.

## Failures met while drawing

| failure | cause | fix |
|---|---|---|
| Magic stopped before drawing the ring of the logic | the ring's height was taken from a device name without its x prefix | the ring takes its height from xinv_series_n |

The mirrored sides needed no other repair. The first complete build had no DRC or LVS error.
