# Sequencer through the stock OpenROAD flow

The wake-up sequencer turia_seq is taken from rtl/turia_seq.sv to a routed and finished layout by the stock OpenROAD-flow-scripts on the sky130hd platform. flow/run.sh calls the flow's own Makefile with flow/config.mk and flow/turia_seq.sdc, keeps every output in the run folder that you give it, and then times the final database at the slow and the fast corner, one corner to a session. `make flow` runs it into build/flow, and the bench seq_flow of signoff/turia.toml runs it in its own folder and judges the rows seq_setup, seq_hold and seq_route.

![turia_seq as routed](../turia_seq_layout.png)

`make flow-png` renders the picture from build/flow/results/sky130hd/turia_seq/base/6_final.gds with scripts/render_layout.py.

## Running it

You need OpenROAD and Yosys on the path, `FLOW_HOME` set to the flow folder of OpenROAD-flow-scripts and the kit under `PDK_ROOT`. The script refuses a run folder inside `FLOW_HOME` or inside the source tree outside build/, and it empties the flow's folders in it before each run. It prints five figures.

| figure | meaning |
|---|---|
| `setup_slack_ns`, first | worst setup slack at the slow corner |
| `setup_slack_ns`, second | worst setup slack at the fast corner |
| `hold_slack_ns`, first | worst hold slack at the slow corner |
| `hold_slack_ns`, second | worst hold slack at the fast corner |
| `route_violations` | DRC markers that the detailed router left in the final database |

The violation count is read from the database and must equal the router's own metric (detailedroute__route__drc_errors), or the script stops. The script also stops when a step of the flow fails, a report is missing, a slack cannot be read or is infinite, or the parasitics do not match the design. flow/figures.py does the reading, and tests/test_flow_figures.py tests it.

Before the timing, the report checks that the clock gate and the nine delay cells (dlymetal6s6s_1, doc/notes/seq-delay-cells.md) kept their masters, their nets and their supplies. The RTL instantiates these cells by hand. flow/keep_cells.tcl marks them and the nets of the delay chain dont_touch right after synthesis, so no repair step resizes, buffers or removes them.

## Floorplan

| item | value |
|---|---|
| die | 51.2 um by 51.2 um |
| core | 46.5 um by 46.2 um (2,148 um2), 17 rows |
| cells after synthesis | 50 cells, 668 um2, 31.1 % of the core |
| cells when finished | 773 um2, 36 % of the core, with 28 tap cells, 5 output buffers (buf_2), 3 clock buffers and one clock inverter |
| power | the platform's grid (met1 rails, met4 and met5 straps) |
| pins | placed by the flow on met2 and met3 |

CORE_UTILIZATION is 30 % with an aspect ratio of 1 and a 2 um margin, and PLACE_DENSITY is 0.55.

## Constraints

| constraint | value | reason |
|---|---|---|
| clock clk | 1000 ns | the 1 MHz clock of the specification |
| input transition | 1 ns on clk and pd_n | the kit's cells are characterised for edges up to 1.5 ns |
| pd_n | false path, input delay 0 | pd_n has no fixed phase to clk and is retimed by the synchroniser |
| output delay | 0 ns against clk | the outputs drive analog switches and are timed over one period |
| load on en_bias | 50 fF | switch gates in bias |
| load on en_tia | 35 fF | switch gates in tia_core and gain_ctrl |
| load on en_sdc | 85 fF | switch gates in dcoc and both sdc_opamp instances |
| load on clamp | 25 fF | switch gates in out_clamp |
| load on ready | 20 fF | one gate and its wire outside the front end |
| derate | 0.95 early, 1.05 late | the specification's 5 % derate |
| slow corner | ss_n40C_1v60 | slower than ss_100C_1v60 at 1.6 V |
| fast corner | ff_n40C_1v95 | less hold slack than ff_100C_1v95 |
| HOLD_SLACK_MARGIN | 0.1 ns | repair margin over both corners |
| OR_SEED, NUM_CORES | 7, 2 | a fixed seed for the detailed router, two threads |

Each load is the drawn gate area that the enable drives, at 8.5 fF/um2 plus 20 % for overlap, and the 10 fF wire estimate of spice/turia.spice. Both views were chosen by timing the database of an earlier run with each candidate. ss_n40C_1v60 gave 995.91 ns of setup slack against 996.33 ns for ss_100C_1v60, and ff_n40C_1v95 gave 0.208 ns of hold slack against 0.222 ns for ff_100C_1v95. Only the outputs are buffered (BUFFER_PORTS_ARGS), because a buffer on clk or pd_n would sit in front of the clock gate and the delay chain.

The testbenches drove clk and pd_n with 5 ns ramps at first, 3 ns from 20 to 80 %, which lies outside the Liberty tables. They now drive 1.5 ns ramps (0.9 ns from 20 to 80 %), so the benches and the timing see the same edges.

## Results

From `make flow` on the tree that brought in the dlymetal6s6s_1 delay chain, with the routed layout and the parasitics that OpenRCX extracted in the flow's final step (6_final.spef).

| figure | slow (ss_n40C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack | 995.898 ns | 998.917 ns |
| worst hold slack | 0.705 ns | 0.211 ns |
| router violations | 0 | |

The setup path runs from count[0] through the half-adder chain to count[4]. The hold path at both corners is the direct link from sync_first to en_bias. The detailed router left no violation after its first iteration. The flow's repair after clock-tree synthesis reported "No hold violations found".

The run took 52 s of wall time on two threads. The steps of the flow account for 22 s (detailed routing 7 s, global routing 7 s, clock-tree synthesis 4 s), and each corner's report takes under 1 s. `signoff sim signoff/turia.toml seq_flow --corner tt` runs the same script in a folder of its own. It was not run again with the new delay chain.

## Failures met

**Kept cells off the supplies.** With dont_touch set right after synthesis, every later global connection printed `[WARNING ODB-0383] delay_tia_second is marked do not touch and will be skipped in global connections.`, once for each of the seven cells. In 6_final.def their VPWR, VGND, VPB and VNB pins were on no net. Fix: flow/keep_cells.tcl connects the supplies of these seven cells before it marks them, and the report checks each supply pin.

**Input edges beyond the Liberty tables.** With the benches' 3 ns edges as the input transition, `report_check_types -max_slew` listed every pin on clk and pd_n, for example `clock_gate/A 1.50 3.00 -1.50 (VIOLATED)`. At 1.5 ns the same pins read `-0.00 (VIOLATED)`. Fix: 1 ns edges in the constraints and 1.5 ns ramps in the benches, with the edge rate a requirement on whatever drives the block (see the datasheet's pin table).

**Delay cells as output buffers.** The flow's port buffering printed `[INFO RSZ-0028] Inserted 5 sky130_fd_sc_hd__clkdlybuf4s15_1 output buffers.`, a delay cell on every enable. Fix: BUFFER_PORTS_ARGS gives `-outputs -buffer_cell sky130_fd_sc_hd__buf_2`.

**pd_n without an input delay.** check_setup printed `Warning: There is 1 input port missing set_input_delay.` for pd_n, which had only its false path. Fix: an input delay of 0 ns beside the false path, which keeps the pin untimed.

## Not covered

The flow's `make lvs` fails as installed and is never called, and the script runs no DRC on the GDS. The ngspice testbenches simulate the netlist of rtl/synth.tcl, not the routed netlist of this flow, so the delay of the chain and the clock gate in silicon comes from the transistor-level benches only.
