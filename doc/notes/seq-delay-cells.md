# Sequencer delay cells with valid models

When pd_n falls, the sequencer clears en_sdc, en_tia and en_bias through a chain of kit delay cells, so that clamp rises first and the enables need no clock edge. The chain is nine sky130_fd_sc_hd__dlymetal6s6s_1, three for each step, instantiated by hand in rtl/turia_seq.sv and kept through synthesis and the flow. Every device in this cell is an nfet_01v8 or a pfet_01v8_hvt of L 0.15 um, and each of them passes ngspice's model checks at tt, ss and ff.

## The bad bin

The chain first used six dlygate4sd3_1. Its two inner inverters (X1 and X6) are pfet_01v8_hvt of W 0.42 um and L 0.5 um, and at ss that size falls in a bin that BSIM4's parameter check rejects:

```
Fatal: Dsub = -0.0586198 is negative.
Fatal: Pclm = -0.145303 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model xcell.x6:phighvt_model.45 of device instance m.xcell.x6.msky130_fd_pr__pfet_01v8_hvt
```

The project's runs set `ng_nomodcheck`, so they carried on with this model, and the off PMOS conducted. The pd bench at ss (`signoff sim signoff/turia.toml pd --corner ss`, old netlist) read 523.4 nA from dvdd in power-down, against 5.12 nA at ff. The same run.sp in plain ngspice stops on `xchip.xseq.xdelay_tia_second.x6`.

## How validity is shown

`make cell-models` runs scripts/cell_models.py on build/turia_seq.v. It writes one deck for each kit cell in the netlist, which toggles every input, and runs it in plain ngspice at the four corners below. Each run folder has a .spiceinit with `set ngbehavior=hsa` alone, so the model checks stay on. The decks include the kit's combined library (libs.tech/combined/sky130.lib.spice), the one whose corner files the project's runs include. A cell fails on any `Fatal:` line, and a run that neither finishes nor prints one fails too. Extra cells can be named with `--cell`.

| corner | supply | temperature |
|---|---|---|
| tt | 1.8 V | 27 C |
| ss | 1.7 V | -20 C |
| ss | 1.7 V | 85 C |
| ff | 1.9 V | 85 C |

`python3 scripts/cell_models.py build/turia_seq.v --cell dlygate4sd1_1 --cell dlymetal6s2s_1 --cell dlymetal6s4s_1 --cell dlygate4sd3_1` checked the 19 cells of the new netlist (and2_1 clock gate, dfrtp_1, dfstp_1, dlymetal6s6s_1 and the 15 logic gates), the other three candidates and the old cell. Only dlygate4sd3_1 failed, at ss at both temperatures, with the lines above. It passes at tt and ff. Every other cell printed one kind of warning alone (Eta0 negative). `make cell-models` on the new netlist then ended with every cell valid at every corner.

The cells that the flow adds, and the other delay cells with long hvt devices, were checked the same way with `python3 scripts/cell_models.py --cell buf_2 --cell clkbuf_8 --cell clkbuf_16 --cell conb_1 --cell dlygate4sd2_1 --cell clkdlybuf4s15_1 --cell clkdlybuf4s18_1 --cell clkdlybuf4s25_1 --cell clkdlybuf4s50_1 -j 1`. All of them passed. No ngspice run simulates the routed netlist, so these cells are checked here only.

Note that the check must use the combined library. A first attempt with the kit's older library under libs.tech/ngspice, run without the hsa mode, passed dlygate4sd3_1 at every corner.

The pd decks were also run in plain ngspice. Their run.sp from `signoff sim signoff/turia.toml pd --corner ss` and `--corner ff`, run again with the same .spiceinit less `ng_nomodcheck`, ended with no fatal line at either corner.

## Choice of cell and count

dlygate4sd1_1 and the three dlymetal6s cells all passed. dlymetal6s6s_1 gives the most delay for each cell and the most delay for each unit of area, so it needs the fewest instances. In a scratch chain of three cells, each loaded by the next (outside the project, run without the hsa mode), its falling delay was 0.34 ns at ss and -20 C, 0.34 ns at ss and 85 C, 0.23 ns at tt and 0.17 ns at ff and 85 C. dlygate4sd3_1 gave 0.38 ns at tt, so three new cells for each step (0.70 ns at tt) come close to the two dlygate4sd3_1 that they replace (0.76 ns).

## Order of the clears

The review run seq_order (bench/seq_order.sp, `make review-order`) wakes the whole chip at 2 us with the real enable loads, drops pd_n at 64.5 us after ready, and times each edge at half of dvdd. The figures come from `signoff sim signoff/turia.toml seq_order --corner ss` and `--corner ff` (extracted core, schematic chain, sequencer from the gate netlist of rtl/synth.tcl).

| interval | ss (1.7 V, -20 C) | ff (1.9 V, 85 C) |
|---|---|---|
| pd_n falls to clamp rises | 1.41 ns | 0.80 ns |
| clamp rises to en_sdc falls | 1.58 ns | 0.71 ns |
| en_sdc falls to en_tia falls | 1.84 ns | 0.85 ns |
| en_tia falls to en_bias falls | 1.97 ns | 0.97 ns |
| pd_n falls to ready falls | 0.78 ns | 0.40 ns |

With two dlygate4sd3_1 for each step, en_sdc fell 0.66 ns after clamp at ss, on the invalid model (doc/notes/seq-clamp-before-enables.md).

## Standby current

From `signoff sim signoff/turia.toml pd --corner ss` and `--corner ff`, and `signoff sim signoff/turia.toml pd_stopped --corner ff` (extracted core, schematic chain).

| figure | ss | ff | limit |
|---|---|---|---|
| ipd_na (avdd and vcm) | 0.199 nA | 4.99 nA | at most 200 nA |
| iseq_pd_na (dvdd) | 0.539 nA | 6.72 nA | reported |
| istandby_na (chip_standby) | 0.737 nA | 11.71 nA | at most 50 nA |
| pd_stopped ipd_na (ipd_clock_stopped) | not run | 22.66 nA | at most 200 nA |

The sequencer's dvdd current at ss fell from 523.4 nA to 0.539 nA. At ff it rose from 5.12 nA to 6.72 nA, because nine larger cells leak more than six. chip_standby is now held at ss and ff in signoff/turia.toml.

## Flow

From `make flow` on the tree of this change, with the routed layout and the parasitics of 6_final.spef. The report confirmed that the clock gate and the nine delay cells kept their masters, nets and supplies.

| figure | slow (ss_n40C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack | 995.898 ns | 998.917 ns |
| worst hold slack | 0.705 ns | 0.211 ns |
| router violations | 0 | |

`make seq-bench` gave failures = 0, and `make seq-reset` gave unknown_outputs = 0 on the RTL and on the gate netlist.

## Not run

The crossing corners (`make crossings`) and the whole sign-off run were not repeated with the new cells, so doc/crossings.md, the README and the datasheet still show the figures of the old chain. pd_stopped was run at ff alone, its row's corner.
