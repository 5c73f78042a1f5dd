# turia datasheet

turia is a photodiode transimpedance front end on SKY130 for a wrist-worn PPG and pulse-oximetry chip. It turns the current of a photodiode into a differential voltage around 0.9 V for the two 2 pF sampling capacitors of a converter. Its transimpedance is set by a 2-bit coarse code and a 4-bit fine code from about 67 dBohm to about 125 dBohm, so one channel can read both a dim signal through skin and a bright reflection. It powers down to a few nanoamps and wakes into a defined ready state under the control of its own sequencer.

Every figure in this datasheet names the run that made it and its source. "Extracted blocks, schematic gain_ctrl and regulator" means that tia_core, bias, dcoc, sdc_opamp, sdc_res and out_clamp were simulated as extracted from their layouts (capacitance only), and gain_ctrl, the regulator and the sequencer's kit cells from their schematics with junction areas and estimated wire loads. The routes between the blocks are estimated wire loads too. "Model" means the real-number SystemVerilog model, whose parameters come from block simulations at the same corner.

## Block diagram

```
                  coarse, fine
                       |
                 +-----------+  vg
                 | gain_ctrl |-----+
                 +-----------+     |
                                   v
 iin ---+---[ tia_core: stage 1, 2, 3, string, Cc, Cf ]--- tia ----+    +------+  sig_ls  +-----------+  outp
        |                                                          +--->| dcoc |--------->|    sdc    |------->
        |   [ replica stage 1 with the same coarse load ]--- vrep -+--->|      |--------->|  two op-  |  outn
        |                                                               +------+  ref_ls  |  amps and |------->
       1 pF photodiode                                                                    | out_clamp |
                                                                                          +-----------+
 ibias --> bias --> currents for every block          clk, pd_n --> turia_seq --> en_bias, en_tia, en_sdc, clamp, ready
```

A three-stage push-pull inverter TIA has a string of four triode nfet_01v8 devices in its feedback. The fine code moves the string's gate along a ladder, and the coarse code sets the load of the first stage, whose trip point a servo holds at a fixed ratio below a replica first stage. The replica carries the same load and gives the reference level vrep. A pair of lvt PMOS followers (the DCOC pair) shifts the TIA output and vrep up to the input range of the single-to-differential converter, and the DCOC code trims the difference between them. The two op-amps of the converter drive outp and outn around vcm. The output clamp holds both outputs at vcm until the sequencer has counted out settling.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| avdd | supply | 1.7 to 1.9 V | analog supply |
| dvdd | supply | 1.7 to 1.9 V | sequencer supply, at the same voltage as avdd |
| vss | ground | 0 V | one ground for both supplies |
| iin | input | 0.36 to 0.53 V, falling as the coarse code falls | photodiode cathode; light draws current out of the pin and raises outp minus outn |
| ibias | input | 10 uA into the pin | bias reference, opened in power-down |
| vcm | input | 0.9 V | output common-mode reference, driven through 100 ohm |
| clk | input | dvdd | 1 MHz clock with edges of 1 ns or less (20 to 80 %); it may run in power-down |
| pd_n | input | dvdd | power-down, active low, asynchronous, edges of 1 ns or less |
| coarse1, coarse0 | input | avdd | static coarse code, 3 is the highest transimpedance |
| fine3 to fine0 | input | avdd | static fine code, 15 is the highest transimpedance |
| dcoc3 to dcoc0 | input | avdd | static offset trim, 8 is the untrimmed middle code |
| outp, outn | output | 0.9 V common mode | differential output, for 2 pF to vss on each side |
| ready | output | dvdd | high while the output is valid |

iin sits at the loaded trip point of stage 1, and the coarse code moves that point, so the photodiode's reverse bias, capacitance and dark current change with the coarse code. At tt iin lies at 0.42, 0.45, 0.47 and 0.50 V for coarse 0 to 3. Over tt, ss, ff and the five crossing corners of doc/crossings.md it lies between 0.36 V (ff at 1.9 V and at 1.7 V, both 85 C, coarse 0) and 0.53 V (ss, coarse 3). These levels are operating points of the review_op bench on commit c6c752e (every block from its schematic, fine 0, DCOC code 8, no DC input, 2 pF on each output), from `signoff sim signoff/turia.toml review_op --corner C --schematic` at tt, ss and ff and the same through bench/crossings.toml at the crossings.

Hold pd_n low while the supplies ramp. The codes are static: change them while ready is high only if the system can accept one settling time of the output (see below).

## Gain table

The differential transimpedance at 1 kHz of every code is listed below in dBohm, at tt with the least and the greatest value over tt, ss and ff in parentheses. It comes from the gain_table bench (extracted core, schematic chain). The highest setting is coarse 3 with fine 15, and the lowest is coarse 0 with fine 0.

<!-- begin gain-table -->
Generated by scripts/datasheet_tables.py from the CI run of commit 79a49e9.

| fine | coarse 0 | coarse 1 | coarse 2 | coarse 3 |
|---|---|---|---|---|
| 0 | 69.0 (68.1 to 70.5) | 69.8 (68.9 to 71.4) | 70.6 (69.8 to 72.3) | 71.6 (70.8 to 73.4) |
| 1 | 71.9 (71.1 to 73.4) | 73.0 (72.2 to 74.7) | 74.2 (73.5 to 76.1) | 75.7 (75.0 to 77.7) |
| 2 | 74.6 (74.0 to 76.2) | 76.1 (75.5 to 77.8) | 77.8 (77.2 to 79.8) | 79.8 (79.2 to 82.0) |
| 3 | 77.2 (76.7 to 78.9) | 79.1 (78.6 to 81.0) | 81.3 (80.8 to 83.4) | 83.9 (83.4 to 86.2) |
| 4 | 79.8 (79.4 to 81.5) | 82.1 (81.7 to 84.0) | 84.8 (84.4 to 86.9) | 87.9 (87.5 to 90.2) |
| 5 | 82.3 (82.0 to 84.0) | 85.0 (84.7 to 86.9) | 88.2 (87.9 to 90.2) | 91.8 (91.4 to 94.0) |
| 6 | 84.9 (84.7 to 86.5) | 88.0 (87.8 to 89.8) | 91.5 (91.3 to 93.4) | 95.5 (95.3 to 97.5) |
| 7 | 87.5 (87.3 to 89.0) | 90.9 (90.8 to 92.6) | 94.8 (94.7 to 96.6) | 99.2 (99.0 to 101.0) |
| 8 | 90.1 (90.1 to 91.5) | 93.9 (93.8 to 95.4) | 98.1 (98.1 to 99.6) | 102.7 (102.7 to 104.2) |
| 9 | 92.8 (92.8 to 94.0) | 96.9 (96.9 to 98.2) | 101.3 (101.3 to 102.6) | 106.2 (106.2 to 107.4) |
| 10 | 95.6 (95.6 to 96.6) | 99.9 (99.9 to 100.9) | 104.6 (104.6 to 105.6) | 109.6 (109.6 to 110.6) |
| 11 | 98.4 (98.4 to 99.2) | 102.9 (102.9 to 103.7) | 107.8 (107.8 to 108.5) | 113.0 (113.0 to 113.7) |
| 12 | 101.3 (101.3 to 101.8) | 106.0 (106.0 to 106.5) | 111.0 (111.0 to 111.6) | 116.4 (116.4 to 117.0) |
| 13 | 104.2 (104.2 to 104.7) | 109.1 (109.1 to 109.7) | 114.3 (114.3 to 115.0) | 119.8 (119.7 to 120.6) |
| 14 | 107.2 (107.1 to 107.8) | 112.2 (112.1 to 113.0) | 117.5 (117.3 to 118.5) | 123.1 (122.7 to 124.1) |
| 15 | 110.2 (109.8 to 111.0) | 115.3 (114.9 to 116.3) | 120.8 (120.2 to 121.9) | 126.4 (125.7 to 127.6) |
<!-- end gain-table -->

At fine 0 the coarse span is only about 2 dB, because the string is in strong inversion there. Use the coarse code for large steps at the upper fine codes and the fine code for steps of about 2.3 to 4 dB.

![Transimpedance against code](plots/gain_code.png)

## Electrical characteristics

The table lists every row of the specification and of the project's own checks. The min and max columns are the least and the greatest figure over the corners that the row names and every case that its bench runs (eight settings for the bandwidth, for example). The typ column is the tt figure, the worst of the tt cases where a bench runs several. tt is 1.8 V and 27 C, ss 1.7 V and -20 C with high resistance and capacitance, and ff 1.9 V and 85 C with low resistance and capacitance.

<!-- begin characteristics -->
Generated by scripts/datasheet_tables.py from the CI run of commit 79a49e9.

| row | description | min | typ | max | unit | limit | corners | source |
|---|---|---|---|---|---|---|---|---|
| tz_high | differential transimpedance at 1 kHz, highest setting, with the extracted core | 125.7 | 126.4 | 127.6 | dBohm | at least 120 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| tz_low | differential transimpedance at 1 kHz, lowest setting, with the extracted core | 68.08 | 68.99 | 70.55 | dBohm | at most 80 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| bw | -3 dB bandwidth at every coarse setting with fine codes 0 and 15 | 25.96 | 32.84 | 336.5 | kHz | at least 20 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| irn_1k | input-referred noise at 1 kHz, highest setting, no DC input, from .noise | 0.1829 | 0.221 | 0.2553 | pA/rtHz | at most 0.4 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| irn_20k | input-referred noise at 20 kHz, highest setting, no DC input, from .noise | 0.157 | 0.1741 | 0.1928 | pA/rtHz | at most 0.4 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| thd | 1 kHz, 10 uA peak-to-peak input at the lowest setting, with ready held | -48.66 | -48.46 | -47.96 | dBc | at most -36 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| ipd | avdd current in power-down | 4.753 |  | 4.753 | nA | at most 200 | ff | extracted blocks, schematic gain_ctrl and regulator |
| power | active power from avdd and dvdd at each coarse setting | 0.5425 | 0.5582 | 0.5582 | mW | at most 1.5 | tt | extracted blocks, schematic gain_ctrl and regulator |
| wake | pd_n release to ready, 100 nA DC input at the highest setting | 61.25 | 61.25 | 61.25 | us | at most 100 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| settle | differential output at ready against its final value, 100 nA DC input at the highest setting | 0.002837 | 0.005298 | 0.1564 | % | at most 1 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| chip_high | main function: the whole circuit with its sequencer, woken from power-down, transimpedance of a step from 100 nA to 50 nA at the highest setting | 125.8 | 126.8 | 127.1 | dBohm | at least 120 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| chip_low | main function: the whole circuit with its sequencer, woken from power-down, transimpedance of a 5 uA step at the lowest setting | 69.05 | 69.05 | 69.05 | dBohm | at most 80 | tt | extracted blocks, schematic gain_ctrl and regulator |
| cm | output common mode against 0.9 V at every coarse setting | 2.276 | 2.43 | 3.075 | mV | at most 10 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| cm_mismatch | output common mode against 0.9 V at every coarse setting, under mismatch | 1.599 | 3.173 | 3.173 | mV | at most 10 | tt, 10 mismatch samples | extracted blocks, schematic gain_ctrl and regulator |
| pm_tia | TIA loop phase margin at every coarse setting with fine codes 0 and 15 | 75.2 | 77.48 | 86.23 | deg | at least 50 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| pm_amp | phase margin of each op-amp loop: both SDC op-amps with their 2 pF loads and the gate driver | 58.68 | 63.17 | 119.6 | deg | at least 50 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| model | real-number model against the transistors, transimpedance at every coarse setting with fine codes 0 and 15 | 0.003653 | 0.2186 | 0.311 | dB | at most 0.5 | tt, ss, ff | model against extracted blocks |
| seq_bench | self-checking bench of the sequencer around the model | 0 | 0 | 0 |  | at most 0 | none (RTL) | RTL and model |
| seq_reset | Icarus reset test, outputs that are unknown after reset | 0 | 0 | 0 |  | at most 0 | none (RTL and gates) | RTL and gate netlist |
| seq_setup | setup slack of the routed sequencer at the slow and the fast corner with a 5% derate | 995.9 | 995.9 | 998.9 | ns | at least 0 | slow and fast Liberty | routed sequencer |
| seq_hold | hold slack of the routed sequencer at the slow and the fast corner with a 5% derate | 0.2109 | 0.2109 | 0.7046 | ns | at least 0 | slow and fast Liberty | routed sequencer |
| seq_route | router violations of the routed sequencer | 0 | 0 | 0 |  | at most 0 | slow and fast Liberty | routed sequencer |
| offset_trim | differential output offset after DCOC trim at the best code, under mismatch | 0.2723 | 1.235 | 1.235 | mV | at most 5, stretch | tt, 10 mismatch samples | extracted blocks, schematic gain_ctrl and regulator |
| offset_raw | differential output offset before trim, DCOC code 8, under mismatch | 0.4713 | 0.4713 | 3.788 | mV | reported | tt, 10 mismatch samples | extracted blocks, schematic gain_ctrl and regulator |
| dynamic_range | rms of the THD input over the input noise integrated from 10 Hz to 20 kHz at the highest setting | 101.6 | 102.7 | 104.1 | dB | reported | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| seq_standby | dvdd current of the sequencer in power-down | 6.722 |  | 6.722 | nA | reported | ff | extracted blocks, schematic gain_ctrl and regulator |
| pm_tia_20p_codes | TIA loop phase margin with 20 pF at iin at every coarse setting and every fine code from 1 to 14 | 50.98 | 52.92 | 82.23 | deg | at least 50 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| coarse_span | transimpedance at coarse 3 minus coarse 0, both at fine 15, 1 kHz | 15.89 | 16.28 | 16.66 | dB | at least 12 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| fine_step_min | smallest step between adjacent fine codes at any coarse setting, 1 kHz | 2.499 | 2.548 | 2.637 | dB | at least 1 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| coarse_step_min | smallest step between adjacent coarse codes at fine 15, 1 kHz, so that every coarse step raises the gain | 5.094 | 5.176 | 5.294 | dB | at least 0 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| psrr | rejection of avdd ripple at 1 kHz in outp - outn, every coarse setting with fine 0 and 15, dark and with the light at the top of the linear range, at both ends of the supply | 42.69 | 54.52 | 107.9 | dB | at least 40 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| dcoc_step | largest output step between adjacent DCOC codes at each coarse setting, fine 15, no mismatch | 2.477 | 2.777 | 3.048 | mV | at most 3.5 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| dcoc_reach | distance from zero to the nearer output of DCOC codes 0 and 15 at each coarse setting, fine 15, no mismatch, so that the range covers the systematic offset plus four sigma of the raw offset under mismatch | 13.78 | 15.78 | 19.58 | mV | at least 8.4 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| pm_tia_20p | TIA loop phase margin with 20 pF at iin (a wrist photodiode of a few square millimetres), every coarse setting with fine codes 0 and 15 | 56.03 | 61.58 | 81.4 | deg | at least 50 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| peak_1p | closed-loop peak of outp - outn over the input current from 100 Hz to 100 MHz, above its 1 kHz value, with no DC input, every coarse setting with fine 0 and 15, with the frame's 1 pF at iin | 7.018e-06 | 0.003791 | 0.6046 | dB | at most 1 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| peak_20p | closed-loop peak of outp - outn over the input current from 100 Hz to 100 MHz, above its 1 kHz value, with no DC input, every coarse setting with fine 0 and 15, with 20 pF at iin | 4.495e-05 | 0.002588 | 0.7829 | dB | at most 3 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| ipd_clock_stopped | avdd and vcm current in power-down when the clock stops before pd_n falls | 5.56 |  | 5.56 | nA | at most 200 | ff | extracted blocks, schematic gain_ctrl and regulator |
| chip_standby | whole-chip standby current from avdd, dvdd and vcm with the clock running and pd_n low | 0.9422 |  | 11.47 | nA | at most 50 | ss, ff | extracted blocks, schematic gain_ctrl and regulator |
| irn_20k_20p | input-referred noise at 20 kHz, highest setting, no DC input, with 20 pF at iin, from .noise | 0.3244 | 0.3377 | 0.365 | pA/rtHz | at most 0.4 | tt, ss, ff | extracted blocks, schematic gain_ctrl and regulator |
<!-- end characteristics -->

The peak rows hold with no DC input only: with 10 uA of DC light at fine 0, the closed-loop peak fails at ss, where it exceeds the 1 dB of peak_1p at coarse 0 to 2 and, with 20 pF at iin, the 3 dB of peak_20p at coarse 0 and 1 (a copy of the peak bench with that light, run outside CI at tt, ss and ff on commit c6c752e with the extracted blocks).

The plots below are drawn by scripts/plots.py from the same run (extracted core, schematic chain). The transimpedance against frequency at the eight settings that the bandwidth row names, at tt:

![Transimpedance against frequency](plots/transimpedance.png)

The input-referred noise at the highest setting, from .noise. ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate for a circuit whose sequencer is clocked. Its clock is gated off in power-down only, so the analog chain is static while ready is high.

![Input noise](plots/input_noise.png)

## Power-down and wake-up

When pd_n falls, clamp rises, ready falls and the settle counter clears at once, asynchronously from the pin. en_sdc, en_tia and en_bias then clear in that order within a few nanoseconds through kit delay cells, so the enables need no clock edge and the clock may stop before pd_n falls. In power-down every current path from avdd is cut, the rail of tia_core and gain_ctrl is tied to avdd so that their headers are off and their pull-downs on, iin is tied to vss so that photocurrent has a path, and ibias is opened by a series switch. The sequencer's clock is gated by a plain AND of clk and pd_n, so while pd_n is low its flops see no edge and the whole chip draws only leakage with the clock running.

When pd_n rises, the gated clock starts at once. A two-flop synchroniser raises en_bias, and a counter clocked after en_bias releases the blocks in order:

| gated clock edges after en_bias | action |
|---|---|
| 3 | en_tia: the TIA and gain control start, and the iin switch opens |
| 7 | en_sdc: the DCOC pair and the converter start |
| 57 | clamp falls and the series gates connect the loads |
| 59 | ready rises |

ready therefore rises about 61 us after pd_n, inside the 100 us limit, with the output settled. A pd_n pulse shorter than a clock period still clears ready and the counter, and ready returns only after a full settle count. If pd_n rises while clk is high, the AND passes a rising edge at once, That edge can start the synchroniser one edge early, and the order and counts between en_bias and ready are unchanged.

The wake-up of the whole chip at tt, highest setting, with 100 nA at the input and then a step to 50 nA, from the chip bench of the same run (extracted core, schematic chain). The short overshoot when the clamp opens has settled 2 us later, when ready rises:

![Wake-up](plots/wake_up.png)

## Sequencer timing

The sequencer is synthesised to sky130_fd_sc_hd and routed by the kit's stock OpenROAD flow (`make flow`) on a die of 49.3 by 49.3 um. It is timed at the slow (ss, -40 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty corner with a 5% derate and 1 ns input edges. In the run named above the worst setup slack was 995.9 ns (slow), the worst hold slack 0.211 ns (fast) and the router left no violation. pd_n is asynchronous and is not timed. Its self-checking testbench (`make seq-bench`) runs the RTL around the model, and its reset test (`make seq-reset`) runs the RTL and a gate netlist in Icarus. In the run named above they gave no failure and no unknown output after pd_n had been low. `make seq-bench` on the same RTL, testbench and model parameters printed ready 60.5 to 61.5 us after pd_n over 33 wake-ups (RTL and model).

| input or output | timing |
|---|---|
| clk | 1 MHz, edges of 1 ns or less |
| pd_n low to clamp high and ready low | at once, asynchronous |
| pd_n low to en_sdc, en_tia, en_bias low | a few ns, in that order, no clock needed |
| pd_n high to ready high | 60.5 to 61.5 us (62 clock edges, one fewer when pd_n rises while clk is high) |
| a pd_n pulse after ready | ready low at once, then a whole wake-up |

![Routed sequencer](turia_seq_layout.png)

## Model

model/turia_model.sv is a real-number SystemVerilog model with the gain table, the TIA and converter poles, a white input noise density, the output common mode, the clamp and the wake-up time constants of each block. The model bench takes its parameters from block simulations at each corner and compares its transimpedance with a separate whole-chain transistor run (the model row, at most 0.311 dB apart in the run named above). model/turia_tt.params holds the parameters at tt, written by `make model-params`. The model's figures at tt from that file are listed below (model). The noise density is white and sized at 1 kHz, so it is an estimate, and the string is linear in the model, so it reads about 1.2 dB low at 100 nA at the highest setting.

| model figure at tt | value |
|---|---|
| converter gain | 1.941 |
| TIA pole, highest setting | 34.3 kHz |
| converter pole with the 2 pF loads | 148 kHz |
| input noise density | 0.179 pA/rtHz |
| settling to 1% after en_bias, en_tia, en_sdc | 0.04, 29.3 and 5.15 us |

The long records on the model (linearity, a noise spectrum and the DCOC trim over 1000 drawn offsets) are in doc/model-records.md.

## Layout

Six blocks are drawn in Magic from the kit's device generators, each by its own script in layout/, with zero DRC errors in Magic's full rules and in the kit's KLayout deck and an LVS match in the same CI run. gain_ctrl and the regulator are not drawn yet.

| block | area | matching |
|---|---|---|
| tia_core | 22,448 um2 | stage 1, its load and the replica common-centroid, the coarse sinks interleaved, the string in an isolated p-well |
| dcoc | 12,662 um2 | the followers in four wells A B over B A, every mirror finger in one common-centroid array around the diode |
| sdc_res | 23,660 um2 | the eight resistors as one array of four units each, A to H, H to A, twice, with a dummy at each end, and the four 5 pF MIMs in a column beside it |
| sdc_opamp | 8,334 um2 | the input pair on one diffusion, drains A B B A five times, the mirror load A B B A, dummies at every end |
| bias | 2,609 um2 | the NMOS sinks and the PMOS sources each mirrored about their diode units |
| out_clamp | 1,217 um2 | the two sides mirrored about the centre line |

The areas are signoff's figures in the CI run named above. tia_core and gain_ctrl run from a rail that the regulator holds at 12/7 of vcm.

![drawn blocks, from left: bias, dcoc, out_clamp, sdc_opamp, sdc_res, tia_core](layout.png)

## What is not yet met

Every row of the specification and every own row was met in the run named above, and signoff/pending is empty. gain_ctrl and the regulator are not drawn yet, so their figures come from schematics with estimated wire loads, and signoff labels the rows "met on the schematic". The model's noise is an estimate (see above). The sequencer's routed layout is not checked by DRC or LVS outside the flow's own router.
