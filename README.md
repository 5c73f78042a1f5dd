# turia

turia is a photodiode transimpedance front end for a wrist-worn PPG and pulse-oximetry chip on SKY130. A three-stage push-pull inverter TIA with a string of triode nfet_01v8 devices in its feedback turns the photodiode current into a voltage. Coarse gain comes from indirect operating-point biasing of the first stage, with a replica first stage that carries the same load and gives the reference level. A pair of lvt PMOS followers (the DCOC pair) shifts the TIA output and the replica up to the input range of a two-op-amp single-to-differential converter, which drives the two 2 pF sampling capacitors around vcm. An output clamp holds both outputs at vcm until a sequencer in sky130_fd_sc_hd raises ready after wake-up. The TIA core and its gain control run from a rail that a regulator holds at 12/7 of vcm (1.54 V), so that ripple on avdd does not reach the output.

```
                  coarse, fine
                       |
                 +-----------+  vg
                 | gain_ctrl |-----+
                 +-----------+     |
                                   v
 iin ---+---[ tia_core: stage 1, 2, 3, string, Cc, Cf ]--- tia ----+    +------+  outp_i  +-----------+  outp
        |                                                          +--->| dcoc |--------->|    sdc    |------->
        |   [ replica stage 1 with the same coarse load ]--- vrep -+--->|      |--------->|  two op-  |  outn
        |                                                               +------+          |  amps and |------->
       1 pF photodiode                                             sig_ls, ref_ls         | out_clamp |
                                                                                          +-----------+
 ibias --> bias --> currents for every block          clk, pd_n --> turia_seq --> en_bias, en_tia, en_sdc, clamp, ready
```

The transimpedance is twice the resistance of the string, because the converter doubles tia - vrep. It spans about 67 dBohm at the lowest setting (coarse 0, fine 0) to about 125 dBohm at the highest (coarse 3, fine 15).

## Results

Every figure below comes from one whole `signoff run signoff/turia.toml` (kind models), made by `.ci/run` on a clean clone of commit 79a49e9, which ended SIGNOFF PASS with every row met and all three planted faults caught. doc/datasheet.md gives the min, typical and max of each row from the same run. "Six blocks extracted" means that every chain bench simulated tia_core, bias, dcoc, sdc_opamp, sdc_res and out_clamp as extracted from their layouts (capacitance only). gain_ctrl, the regulator and the sequencer's kit cells were simulated from their schematics with junction areas and estimated wire loads, and so were the routes between the blocks. Each figure is the worst value over the corners that its row names: tt (1.8 V, 27 C), ss (1.7 V, -20 C, high R and C) and ff (1.9 V, 85 C, low R and C).

| row | figure | limit | worst value | corner | source |
|---|---|---|---|---|---|
| tz_high | transimpedance, highest setting, 1 kHz | at least 120 dBohm | 125.7 dBohm | ff | six blocks extracted, gain_ctrl and regulator schematic |
| tz_low | transimpedance, lowest setting, 1 kHz | at most 80 dBohm | 70.5 dBohm | ff | six blocks extracted, gain_ctrl and regulator schematic |
| bw | -3 dB bandwidth, 8 settings | at least 20 kHz | 26.0 kHz | ss | six blocks extracted, gain_ctrl and regulator schematic |
| irn_1k | input noise at 1 kHz, highest setting | at most 0.4 pA/rtHz | 0.255 pA/rtHz | ff | six blocks extracted, gain_ctrl and regulator schematic |
| irn_20k | input noise at 20 kHz, highest setting | at most 0.4 pA/rtHz | 0.193 pA/rtHz | ff | six blocks extracted, gain_ctrl and regulator schematic |
| thd | THD, 10 uA peak-to-peak, lowest setting | at most -36 dBc | -48.0 dBc | ss | six blocks extracted, gain_ctrl and regulator schematic |
| ipd | avdd and vcm current in power-down | at most 200 nA | 4.75 nA | ff | six blocks extracted, gain_ctrl and regulator schematic |
| power | active power, 4 coarse settings | at most 1.5 mW | 0.558 mW | tt | six blocks extracted, gain_ctrl and regulator schematic |
| wake | pd_n release to ready | at most 100 us | 61.3 us | tt, ss, ff | six blocks extracted, gain_ctrl and regulator schematic |
| settle | output at ready against its final value | at most 1 % | 0.156 % | ss | six blocks extracted, gain_ctrl and regulator schematic |
| chip_high | whole chip, 100 nA to 50 nA step, highest setting | at least 120 dBohm | 125.8 dBohm | ss | six blocks extracted, gain_ctrl and regulator schematic |
| chip_low | whole chip, 5 uA step, lowest setting | at most 80 dBohm | 69.1 dBohm | tt | six blocks extracted, gain_ctrl and regulator schematic |
| cm | output common mode error, 4 coarse settings | at most 10 mV | 3.08 mV | ff | six blocks extracted, gain_ctrl and regulator schematic |
| cm_mismatch | the same under mismatch, 10 samples | at most 10 mV | 3.17 mV | tt | six blocks extracted, gain_ctrl and regulator schematic |
| pm_tia | TIA loop margin, 8 settings | at least 50 deg | 75.2 deg | ff | six blocks extracted, gain_ctrl and regulator schematic |
| pm_amp | gate driver, coarse servo, vtrip0 buffer, regulator and both converter op-amps, 8 settings each | at least 50 deg | 58.7 deg | ss | six blocks extracted, gain_ctrl and regulator schematic |
| model | real-number model against a whole-chain AC run, 8 settings | at most 0.5 dB | 0.311 dB | ss | model against six blocks extracted, gain_ctrl and regulator schematic |
| seq_bench | failures of the sequencer's self-checking testbench around the model | 0 | 0 | none | RTL and model |
| seq_reset | unknown outputs after pd_n low, RTL and gate netlist | 0 | 0 and 0 | none | RTL and gate netlist |
| seq_setup | setup slack of the routed sequencer, 5% derate | at least 0 ns | 995.9 ns | slow Liberty | routed sequencer |
| seq_hold | hold slack of the routed sequencer, 5% derate | at least 0 ns | 0.211 ns | fast Liberty | routed sequencer |
| seq_route | router violations | 0 | 0 | | routed sequencer |
| ipd_clock_stopped | power-down current with the clock stopped first (own row) | at most 200 nA | 5.56 nA | ff | six blocks extracted, gain_ctrl and regulator schematic |
| chip_standby | avdd, dvdd and vcm current in power-down, clock running (own row) | at most 50 nA | 11.5 nA | ff (0.94 nA at ss) | six blocks extracted, gain_ctrl and regulator schematic |
| psrr | rejection of 1 V of avdd ripple at 1 kHz, 8 settings, dark and lit, at 1.7 and 1.9 V (own row) | at least 40 dB | 42.7 dB | ss, 1.7 V | six blocks extracted, gain_ctrl and regulator schematic |
| peak_1p | closed-loop peak of the transimpedance over its 1 kHz value, 100 Hz to 100 MHz, 8 settings, with no DC input (own row) | at most 1 dB | 0.605 dB | ss | six blocks extracted, gain_ctrl and regulator schematic |
| peak_20p | the same with 20 pF at iin, with no DC input (own row) | at most 3 dB | 0.783 dB | ss | six blocks extracted, gain_ctrl and regulator schematic |
| pm_tia_20p | TIA loop margin with 20 pF at iin, 8 settings (own row) | at least 50 deg | 56.0 deg | ff | six blocks extracted, gain_ctrl and regulator schematic |
| pm_tia_20p_codes | the same at fine 1 to 14 of every coarse setting (own row) | at least 50 deg | 51.0 deg | ff | six blocks extracted, gain_ctrl and regulator schematic |
| irn_20k_20p | input noise at 20 kHz, highest setting, 20 pF at iin (own row) | at most 0.4 pA/rtHz | 0.365 pA/rtHz | ff | six blocks extracted, gain_ctrl and regulator schematic |
| coarse_span | coarse 3 minus coarse 0 at fine 15, 1 kHz (own row) | at least 12 dB | 15.9 dB | ff | six blocks extracted, gain_ctrl and regulator schematic |
| fine_step_min | smallest step between adjacent fine codes (own row) | at least 1 dB | 2.50 dB | ff | six blocks extracted, gain_ctrl and regulator schematic |
| coarse_step_min | smallest step between adjacent coarse codes at fine 15 (own row) | at least 0 dB | 5.09 dB | ff | six blocks extracted, gain_ctrl and regulator schematic |
| dcoc_step | largest output step between DCOC codes, 4 coarse settings (own row) | at most 3.5 mV | 3.05 mV | ff | six blocks extracted, gain_ctrl and regulator schematic |
| dcoc_reach | reach of the DCOC range past zero, 4 coarse settings (own row) | at least 8.4 mV | 13.8 mV | ss | six blocks extracted, gain_ctrl and regulator schematic |
| offset_trim | offset after DCOC trim, 10 samples (stretch) | at most 5 mV | 1.24 mV | tt | six blocks extracted, gain_ctrl and regulator schematic |
| offset_raw | offset at DCOC code 8, 10 samples (reported) |  | 0.47 to 3.79 mV | tt | six blocks extracted, gain_ctrl and regulator schematic |
| dynamic_range | THD input over integrated noise (reported) |  | 101.6 to 104.1 dB | all | six blocks extracted, gain_ctrl and regulator schematic |
| seq_standby | sequencer dvdd current in power-down, clock running (reported) |  | 6.72 nA | ff | six blocks extracted, gain_ctrl and regulator schematic |

signoff labels these rows "met on the schematic" because the configuration still holds blocks that are not drawn. The coarse gain comes from a servo that sets the shift of the trip point (doc/notes/coarse-servo.md). At fine 0 the coarse span is only about 2 dB, because the string is in strong inversion there. The rows psrr, pm_tia_20p, pm_tia_20p_codes, irn_20k_20p, dcoc_step and dcoc_reach come with the regulated rail, the switched Cf and the finer DCOC step (doc/notes/supply-rejection.md, tia-20p.md and dcoc-step.md). psrr runs at 1.7 and 1.9 V at each corner. Its worst case, lit at fine 0 at ss and 1.7 V, is set by a ripple path through the DCOC mirrors, since the regulator's standard pass device keeps vreg 54 dB under the ripple at every supply (doc/notes/supply-rejection.md). The peak rows come with the converter's pole at 160 kHz, which filters the rise of the TIA output past its loop's crossover at the lowest codes (doc/notes/closed-loop-peak.md). ipd_clock_stopped reads 40 to 45 us into its run, 27 to 32 us after pd_n falls, and its post fails unless that window has settled. In power-down the regulator ties vreg to avdd, so that the clamps and pull-downs of tia_core and gain_ctrl work (doc/notes/standby-vcm-discharge.md).

Every drawn block has its own configuration, signoff/BLOCK.toml (kind analog, with its own limits file), and each gave SIGNOFF PASS in the same `.ci/run`: zero DRC errors in Magic's full rules and the kit's KLayout deck (antenna and density rules are not run), an LVS match, its planted layout fault caught where it has one, and one row on the block alone at tt, ss and ff, from the extracted layout. Each layout is described in doc/notes/BLOCK-layout.md, and doc/layout.png shows all six.

| block | row | figure | limit | worst value | corner | area |
|---|---|---|---|---|---|---|
| tia_core | trip_offset | stage 1 trip against the replica, loop closed, the load of every coarse setting | at most 10 mV | 0.83 mV | ff | 22,448 um2 |
| bias | mirror_error | ratio error of every mirror output at its level in the chain | at most 5 % | 2.95 % | ff | 2,609 um2 |
| dcoc | dcoc_step | ref_ls step between adjacent DAC codes, monotonic | 0 to 1.75 mV | 1.01 to 1.56 mV | ss, ff | 12,662 um2 |
| sdc_opamp | pm_loop | phase margin in the converter's loop into 2 pF, outputs of 0.55, 0.9 and 1.25 V | at least 50 deg | 60.4 deg | ff | 8,334 um2 |
| sdc_res | ratio_error | R2 against R1 of every divider and feedback pair | at most 0.2 % | 1.2e-11 % | tt | 23,660 um2 |
| out_clamp | ron_series | series gate resistance over the output range | at most 20 kohm | 2.79 kohm | ss | 1,217 um2 |

The ratio_error figure is numerical noise, because the eight resistors are equal in the schematic and the layout; the row guards a resistor drawn short, which LVS does not compare. The planted layout faults are a missing via on a replica drain of tia_core and a swapped resistor end in sdc_res, both caught by LVS. The Miller placeholder of sdc_opamp is drawn and written alike, so LVS matches, and pm_loop and pm_amp catch it.

The short benches were run at the five crossing corners outside CI on the tree of commit e09d527, whose circuits are those of the CI run above, with every row met at every crossing (doc/crossings.md). psrr held at both ends of the supply there, 49.0 dB at worst.

## Using it

| command | what it does |
|---|---|
| `make` | synthesises the sequencer, draws the layouts and runs the five whole-chip benches (chip, chip_low, power, pd, pd_stopped) at tt in parallel, printing each bench as it starts and ends with its figures; each bench took 6 to 8 minutes in CI with the drawn blocks extracted (`WHOLE_CORNER=ss make` for another corner) |
| `make test` | the CI check: the own tests (pytest), the layouts, then `signoff run` whole on every block configuration in signoff/ and last on signoff/turia.toml |
| `make layout` | draws every block of layout/ in Magic (tia_core, bias, dcoc, sdc_opamp, sdc_res, out_clamp) into build/layout/BLOCK.gds and build/layout/BLOCK/, and stops on any Magic error or any error of Magic's full DRC rules; `make build/layout/BLOCK.gds` draws one |
| `make layout-png` | renders doc/tia_core_layout.png and doc/layout.png (every drawn block side by side) from the GDS files with the klayout Python module |
| `make flow` | takes the sequencer through the stock OpenROAD flow into build/flow and prints its slack at the slow and fast corners and the router's violations (doc/notes/seq-flow.md) |
| `make flow-png` | renders doc/turia_seq_layout.png from the routed sequencer's GDS |
| `make review` | the review runs of the design review, outside CI (DC sweep of the input, operating points at ss, follower slope, short pd_n pulse, order of the enable clears at ss and ff) |
| `make crossings` | the short benches at the five crossing corners of bench/crossings.toml, outside CI, two simulations at a time (`CROSSING_JOBS=N` for more); signoff prints each row against its limit, and each corner leaves its table in build/crossings/CORNER/spec/table.md (see doc/crossings.md) |
| `make seq-bench` | the sequencer's self-checking testbench around the real-number model in Icarus, printing `failures`; `SEQ_PARAMS=FILE` selects the model's parameter file (default model/turia_tt.params) |
| `make cell-models` | runs every kit cell of the sequencer's gate netlist in plain ngspice with the model checks on, at tt, ss (-20 C and 85 C) and ff, outside CI, and fails on any cell whose model is rejected (doc/notes/seq-delay-cells.md) |
| `make seq-reset` | the sequencer's reset test in Icarus on the RTL and on a gate netlist synthesised from it, printing `unknown_outputs` for each |
| `make model-params` | runs the model bench at tt and writes its parameters to model/turia_tt.params, which the sequencer's testbench reads |
| `make model-records` | the records on the model, outside CI: linearity, a long noise spectrum and the DCOC trim over drawn offsets (see doc/model-records.md) |
| `make datasheet SPEC=FOLDER RUN="NAME"` | redraws doc/plots and the generated tables of doc/datasheet.md from the spec/ folder of one whole sign-off run, naming that run on each |
| `make unit` | the own tests alone |

`.ci/run` installs the Python packages that the tests and benches import (numpy, pytest) and calls `make test`. On 8 cores it took 2,296 s on a clean clone of commit 79a49e9, of which the sign-off of the chain took 1,666 s and its three faults 500 s, past the aim of 30 minutes. A clean clone of 835fd60, whose circuits are the same and whose psrr bench still left the ripple source on while it took its dark gain, took 2,110 s (1,438 s and 543 s). A clean clone of e09d527, the same circuits with the loop benches at twenty points a decade, took 1,868 s, and the whole-chip benches took 7.7 minutes a corner there against 10 minutes in the later run, so the machine's speed varies by about that much. The fault run of pm_amp (stab at three corners, two at a time) and the late start of dcoc_range set the tail. `make datasheet` also needs matplotlib, which CI does not run.

## Tools

`signoff` is the project's sign-off and a tool that the project needs. It judges every row of the specification on the benches in `bench/`, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The build also needs ngspice, Yosys (with read_slang), Icarus Verilog 13, Magic, make and python3 with numpy and pytest, and the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`). The sequencer's flow needs OpenROAD and the flow folder of OpenROAD-flow-scripts in `FLOW_HOME`. signoff runs netgen and KLayout for the checks of the layout. The picture of the layout needs a Python with the klayout module (`PYTHON_EXE` where it is set, otherwise python3).

## Layout of the repository

| folder | contents |
|---|---|
| spice | one block a file: bias, regulator, tia_core, gain_ctrl, dcoc, sdc_opamp, sdc_res, out_clamp; afe, sdc and turia are the levels above them |
| rtl | the sequencer turia_seq.sv, its Yosys script and make fragment |
| flow | the OpenROAD-flow-scripts configuration, constraints and run script of the sequencer |
| tb | the sequencer's testbench and reset test, and seq_sim.py, which compiles and runs them in Icarus for the benches seq_bench and seq_reset |
| layout | one Magic script for each drawn block and primitives.tcl, the drawing procedures that they share |
| scripts | verilog_to_spice.py, which turns the gate netlist into a SPICE subcircuit of kit cells, cell_models.py, which checks the kit cells' models at every corner, render_layout.py, which draws the pictures of the two layouts, plots.py and datasheet_tables.py, which make the datasheet's plots and tables from one run |
| bench | ngspice testbenches, their frames, and post.py and measure.py, which turn the written tables into figures; model.py and model_records.py drive the model bench and the records |
| model | the real-number model turia_model.sv, its Icarus testbenches and the generated tt parameters |
| signoff | turia.toml, the copy of the locked limits, one configuration of each drawn block with its own limits, and pending |
| tests | tests of the own measurement and netlist code, with their inputs in tests/cases and the planted faults in tests/faults |
| doc | the datasheet with its plots in doc/plots, the design review, the model records and the design notes |

The leaf blocks are listed as cells in `signoff/turia.toml`. The levels above them (`afe.spice`, `sdc.spice`, `turia.spice`) are included by the testbenches, and the sequencer netlist is built into `build/` by `make seq`.
