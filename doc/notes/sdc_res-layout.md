# sdc_res layout

The converter's resistor network is drawn by layout/sdc_res.tcl, a Magic script that places the eight res_high_po_0p69 resistors as one array from the kit's generator and the four MIMs from theirs, and wires them with hand-placed rectangles and vias. `make build/layout/sdc_res.gds` runs it in batch and writes build/layout/sdc_res.gds and build/layout/sdc_res/sdc_res.mag.

## The network as a leaf

The resistors and MIMs were moved out of the parent sdc.spice into the leaf sdc_res, so that a layout can reach them, and sdc.spice now instantiates sdc_res and the two op-amps. The wire loads between the network and the op-amps stay in sdc.spice. `signoff sim signoff/turia.toml cm stab --corner tt` gave the same nominal figures before the move (commit ac74fd1) and after it (commit 926289b, which also took the estimated wire loads out of bias, dcoc and out_clamp), both with the extracted core and every other block from its schematic: cm 2.422 to 2.505 mV, pm_tia 77.42 to 85.52 deg, pm_tia_20p 61.51 to 79.34 deg and pm_amp 63.31 to 112.9 deg. The mismatch samples of cm_mismatch were drawn anew, because the devices are numbered in another order, and gave 4.43 mV worst after the move against 5.08 mV before.

## Floorplan

The cell covers 10,539 um2 (82.0 by 128.6 um). The resistor array sits on the left in a ring of p taps tied to vss, and the four MIMs stand in a column on its right.

| region | contents |
|---|---|
| array | 34 poly units of L 105.5 um at a pitch of 1.17 um, drawn by one generator call (`nx 34`), the outer two being dummies |
| above and below the array | metal1 straps that chain the four units of each resistor, nested so that no two cross |
| under the array | ten metal2 port tracks, reached from the two end units of each resistor by metal1 |
| column | xc2_nn, xc2_np, xc2_pn and xc2_pp from the bottom up, 25 by 25 um each |
| beside the column | metal4 lines from each top plate on the left and metal3 lines from each bottom plate on the right, down to the port tracks |

Each 200 kohm resistor of L 422 um is four series units of L 105.5 um. A unit has two end contacts, so the three extra ends add about 1.6 kohm (0.8%) to every resistor alike, which leaves every ratio unchanged. The schematic is written with the same four units, so that it simulates the drawn value. LVS merges the series units on both sides.

The left end of every resistor leaves from the left half of the array (sig_ls, ref_ls, vcm, outp_i, outn_i) and the right end from the right half (inp_p, inn_p, inp_n, inn_n). The chain of each resistor runs up its first unit, across the top, down the second, across the bottom, up the third, across the top and down the fourth, so both of its ends sit on the lower edge.

## Matching

| group | arrangement | why |
|---|---|---|
| eight resistors | 32 units in the order A B C D E F G H H G F E D C B A, twice over, a dummy unit at each end | every resistor has its centroid in the middle of the array, so a gradient along the array moves all eight alike and keeps the ratios that set the output common mode and the gain |
| four MIMs | one column, the two of each op-amp next to each other (xc2_pp with xc2_pn, xc2_np with xc2_nn) | each twin lies within one MIM of the capacitor that it copies, so a gradient of the MIM oxide moves the pair alike |

Both dummies have their ends tied to the tap ring, so LVS drops them.

## Ports

Every port is a label on a metal2 track under the array, at its left end.

| port | connects |
|---|---|
| vss | tap ring and every resistor body |
| sig_ls | R1 of the + divider p and R1 of the feedback pair n |
| ref_ls | R1 of the feedback pair p and R1 of the + divider n |
| vcm | R2 of both + dividers, bottom plates of xc2_pp and xc2_np |
| outp_i | R2 of the feedback pair p, top plate of xc2_pn |
| outn_i | R2 of the feedback pair n, top plate of xc2_nn |
| inp_p, inp_n | the tap of each + divider, top plate of xc2_pp or xc2_np |
| inn_p, inn_n | the tap of each feedback pair, bottom plate of xc2_pn or xc2_nn |

## Checks

On a GDS that holds the RPM layer (see the failures below), `signoff run signoff/sdc_res.toml` gives SIGNOFF PASS: no DRC error in Magic's full rules or in the kit's KLayout deck (antenna and density rules are not run), an LVS match, the ratio row met at tt, ss and ff, and the planted fault caught. The extracted netlist carries 434 fF of wiring capacitance. About 56 fF of that lies across each MIM (the metal4 over the metal3 plate, 4.4% of the capacitor), 17 to 19 fF lies from inn_p and inn_n to vss, which carry the bottom plates of xc2_pn and xc2_nn, and 4 to 10 fF from inp_p and inp_n to vss.

The ratio row (bench sdc_res_ratio, limit 0.2%) holds the four op-amp inputs with sources at the level that each loop holds and raises each outer port by 10 mV in turn. The current that this adds at an input is the conductance of the one resistor between them, and the row compares R2 with R1 of each + divider and each feedback pair. sig_ls and ref_ls sit at their dark levels of the chain at each corner (0.99 V at tt, 1.20 V at ss, 0.76 V at ff), once without signal and once with 0.2 V between them. A ratio error e moves each output by e/2 times the distance of sig_ls from vcm, at most 0.33 V, so the limit keeps the network's share of the output common mode under 0.33 mV and the gain error under 0.02 dB.

| corner | schematic | extracted layout |
|---|---|---|
| tt | below 1e-9 % | below 1e-10 % |
| ss | below 1e-9 % | below 1e-10 % |
| ff | below 1e-9 % | below 1e-10 % |

Both are numerical noise, because the eight resistors are equal in both netlists. The row still matters, because LVS does not compare resistor bodies. A resistor drawn with a unit too few would pass LVS and fail this row by about 30%.

The planted fault (tests/faults/sdc_res_swapped.patch) exchanges the end nets of xr1_pp and xr1_pn in the script's resistor table. Both resistors keep their places, sig_ls reaches inn_p and ref_ls reaches inp_p, and LVS reports the two resistors wired differently.

The schematic figures come from `signoff sim signoff/sdc_res.toml sdc_res_ratio --schematic --corner tt,ss,ff`, and the layout figures from the signoff run. The extracted netlist was also run in plain ngspice, with the model checks on, at ss and ff with no error.

## Failures met while drawing

| failure | cause | fix |
|---|---|---|
| LVS found eight res_generic_po in the layout and no res_high_po | when Magic's DRC style is switched to drc(full) with the cell loaded, `gds write` leaves out the RPM layer (86/20) that marks every high-resistance unit | open, because the script calls the shared write_layout; written in the fast style, as write_layout did before, the GDS holds the layer and matches |
| ratio errors of 0.003 to 0.03% on equal resistors | the bench carried the currents of each run to the next through `$&` variables, which keep six digits | the conductances are taken from the earlier runs' vectors by plot name (`{$base}.vinp_p#branch`) and kept in the const plot |

The drawing itself passed DRC and LVS on its first build. Two traps were avoided in the script. The MIM generator puts the bottom plate's metal4 strip on the right edge of the cell, so every top plate is reached from the left. A swap of two whole resistors leaves the netlist as it was, because all eight are equal, so the planted fault exchanges one end only.
