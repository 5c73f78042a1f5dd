# dcoc layout

The DCOC level shifter is drawn by layout/dcoc.tcl, a Magic script that places every device from the kit's generators and wires it with the shared drawing procedures of layout/primitives.tcl. You build it with `make build/layout/dcoc.gds`, which writes build/layout/dcoc.gds and the .mag views under build/layout/dcoc, and you check it with `signoff run signoff/dcoc.toml`.

## Floorplan

The cell is 99.8 um wide and 126.9 um high and covers 12,662 um2 (signoff's area figure). The mirror array fills the upper part. The logic and the headers sit under its left half, and the two followers under its right half.

| region | contents |
|---|---|
| lower left, NMOS row | enable inverter NMOS, the four NAND stacks, the two drain switches xsw_sig and xsw_ref, in one ring of p taps |
| lower left, PMOS row | enable inverter PMOS, pull-up xpull, each NAND's PMOS pair beside its bit header, then the headers of the diode, the base and the signal source, in one avdd well |
| lower right | the followers, four wells in two rows |
| top | the mirror array, 11 rows of 13 units with a ring of dummies, in one avdd well |

Sources and drains leave every device downwards to metal2 tracks, and gates leave upwards, as in the TIA core. Metal3 lines join the rows. Each mirror source net runs on its own metal2 track under every array row that holds it, and a metal3 trunk over the array takes it down to its header. The ibn gate track of each array row lies on the row's gate line, and one trunk at the left joins them all to the pull-up. The sig_ls and ref_ls trunks run over the array and the upper follower row to the source tracks of both follower rows.

Each NAND's series NMOS pair is one two-finger device with its own gate on each finger, and its parallel PMOS pair shares the hdrK_n drain in the same way. The headers of the base and the signal source are drawn as four fingers of 6.875 um and 8 um.

## Matching

| group | arrangement | why |
|---|---|---|
| mirror: xmir_diode, xmir_sig, xmir_base, xmir_bit0 to xmir_bit3 | one array of 143 single-finger units of L 4 um and W 2 or 2.25 um, all with the drain on the left. The LSB unit sits in the centre, the eight diode units around it. Each further unit has a twin mirrored through the centre. Bit 3 and the base, whose counts are odd, each also take three cells whose offsets from the centre add up to zero. Those six cells, bits 1 and 2 and most of bit 3 fill the next ring out, with two bit-3 units one cell further, and the signal source and the base share the rest in proportion from the centre outwards. A dummy unit closes each row end, and a full dummy row closes the top and the bottom. | every source has its centroid on the diode, so a linear gradient moves each DAC bit, the base and the code-8 source alike, and code 8 (base and bit 3) stays matched to the signal source |
| xfol_sig, xfol_ref | each follower as two wells of 12 fingers of W 10 um, in the order A B over B A, with a dummy finger at both ends of every well | each body is its own source, so the followers cannot share a well. The cross-coupled order gives both the same centroid |

Dummies tie every terminal to their well, so LVS drops them. Three columns of n taps run through the array after unit columns 3, 7 and 11, counting the left dummy column as 0 (0.8 um wider gaps), because the ring alone leaves the middle units more than 15 um from a tap.

## Ports

Every port is a label on metal2 in the top cell.

| port | track |
|---|---|
| avdd | avdd track under the PMOS row, left end |
| vss | vss track under the NMOS row, left end |
| en | NMOS gate track, left end |
| tia | first gate track of the lower follower row |
| vrep | second gate track of the lower follower row |
| dcoc0 to dcoc3 | NMOS gate track of the dcocK input of each NAND, at its riser |
| sig_ls, ref_ls | source tracks of the lower follower row, left end |
| ibn | pull-up drain track, at the ibn trunk |

## DAC step

The row dcoc_step (bench dcoc_step) holds tia and vrep at 0.52 V through 1 kohm and 10 kohm, feeds ibn from a W 4 um, L 4 um sink at half of 10 uA as the bias block does, and loads each follower with two 200 kohm res_high_po paths of R1 and R2 to a 0.9 V vcm. It prints the rise of ref_ls from each code to the next, 15 values per corner. The converter doubles sig_ls - ref_ls into the output, so the 3.5 mV that the DCOC step may take at the output is 1.75 mV at ref_ls. Every step must also be positive, so that the range stays monotonic.

| corner | schematic, least to greatest | schematic, code 7 to 8 | layout, least to greatest | layout, code 7 to 8 |
|---|---|---|---|---|
| tt | 1.157 to 1.408 mV | 1.391 mV | 1.156 to 1.407 mV | 1.389 mV |
| ss | 0.996 to 1.284 mV | 1.284 mV | 1.013 to 1.256 mV | 1.227 mV |
| ff | 1.308 to 1.578 mV | 1.496 mV | 1.294 to 1.556 mV | 1.547 mV |

The layout figures come from `signoff run signoff/dcoc.toml -j 2` (SIGNOFF PASS) and the schematic figures from `signoff sim signoff/dcoc.toml dcoc_step --corner tt,ss,ff --schematic -j 1`. The two differ by up to 4% at ss because the layout draws every mirror finger as a device of its own, while the schematic gives each mirror device as one instance with nf fingers. A copy of the schematic with each mirror device written as single fingers gives the layout's steps at ss to within 0.002 mV. Splitting the headers into fingers has no visible effect. Both copies were run in plain ngspice from the deck that signoff wrote for ss. The extracted decks at tt, ss and ff also run in plain ngspice, without signoff's model-check override, with no warning, so the header fingers of 6.875 um and 8 um take valid kit bins.

The mismatch runs below were made on the layout before its last change, which moved the array trunks and no device or net. Its nominal steps equal those of the final run to the printed digits.

The row is judged without mismatch. Ten mismatch samples on the extracted layout (`signoff sim signoff/dcoc.toml dcoc_step --corner tt --samples 10 -j 2`, and the same with `--corner ff,ss`) give steps of 1.08 to 1.63 mV at tt, 0.95 to 1.48 mV at ss and 1.21 to 1.78 mV at ff. Every step stays positive, but at ff one sample passes 1.75 mV at the carry from code 7 to code 8. This follows from the sizes of the DAC units, not from their arrangement, which mismatch simulation does not see.

## Wiring

The extracted netlist carries 2,319 fF of wiring capacitance (signoff's wiring figure), 940 fF of it between avdd and vss, mostly the n-wells over the substrate. The output nets carry 311 fF (sig_ls) and 361 fF (ref_ls) in all, 85 fF of it between them, against the 30 fF each that the schematic estimated. ibn carries 378 fF against 50 fF, small beside the gate capacitance of the 143 mirror units.

## Failures met while drawing

| failure | cause | fix |
|---|---|---|
| 160 DRC errors in signoff's Magic rules, P-diff distance to N-tap must be < 15.0 um (LU.3), while the script's own DRC count was clean | the array's only n taps were its ring, about 80 um wide. The script counts errors in Magic's default style, drc(fast), which leaves LU.3 out, while signoff runs drc(full) | three columns of n taps through the array, in 0.8 um wider gaps between unit columns |
