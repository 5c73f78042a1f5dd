# turia datasheet

turia is a photodiode transimpedance front end on SKY130 for a wrist-worn PPG and pulse-oximetry chip. It turns the current of a photodiode into a differential voltage around 0.9 V for the two 2 pF sampling capacitors of a converter. Its transimpedance is set by a 2-bit coarse code and a 4-bit fine code from about 67 dBohm to about 125 dBohm, so one channel can read both a dim signal through skin and a bright reflection. It powers down to a few nanoamps and wakes into a defined ready state under the control of its own sequencer.

Every figure in this datasheet names the run that made it and its source. "Extracted core, schematic chain" means that the TIA core was simulated as extracted from its layout (capacitance only) and every other block, the sequencer's kit cells too, from its schematic with junction areas and estimated wire loads. "Model" means the real-number SystemVerilog model, whose parameters come from block simulations at the same corner.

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
| iin | input | about 0.55 V | photodiode cathode; light draws current out of the pin and raises outp minus outn |
| ibias | input | 10 uA into the pin | bias reference, opened in power-down |
| vcm | input | 0.9 V | output common-mode reference, driven through 100 ohm |
| clk | input | dvdd | 1 MHz clock with edges of 1 ns or less (20 to 80 %); it may run in power-down |
| pd_n | input | dvdd | power-down, active low, asynchronous, edges of 1 ns or less |
| coarse1, coarse0 | input | avdd | static coarse code, 3 is the highest transimpedance |
| fine3 to fine0 | input | avdd | static fine code, 15 is the highest transimpedance |
| dcoc3 to dcoc0 | input | avdd | static offset trim, 8 is the untrimmed middle code |
| outp, outn | output | 0.9 V common mode | differential output, for 2 pF to vss on each side |
| ready | output | dvdd | high while the output is valid |

Hold pd_n low while the supplies ramp. The codes are static: change them while ready is high only if the system can accept one settling time of the output (see below).

## Gain table

The differential transimpedance at 1 kHz of every code is listed below in dBohm, at tt with the least and the greatest value over tt, ss and ff in parentheses. It comes from the gain_table bench (extracted core, schematic chain). The highest setting is coarse 3 with fine 15, and the lowest is coarse 0 with fine 0.

<!-- begin gain-table -->
<!-- end gain-table -->

At fine 0 the coarse span is only about 2 dB, because the string is in strong inversion there. Use the coarse code for large steps at the upper fine codes and the fine code for steps of about 2.3 to 4 dB.

![Transimpedance against code](plots/gain_code.png)

## Electrical characteristics

The table lists every row of the specification and of the project's own checks. The min and max columns are the least and the greatest figure over the corners that the row names and every case that its bench runs (eight settings for the bandwidth, for example). The typ column is the tt figure, the worst of the tt cases where a bench runs several. tt is 1.8 V and 27 C, ss 1.7 V and -20 C with high resistance and capacitance, and ff 1.9 V and 85 C with low resistance and capacitance.

<!-- begin characteristics -->
<!-- end characteristics -->

The transimpedance against frequency at the eight settings that the bandwidth row names (tt):

![Transimpedance against frequency](plots/transimpedance.png)

The input-referred noise at the highest setting, from .noise. ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate for a circuit whose sequencer is clocked. Its clock is gated off in power-down only, so the analog chain is static while ready is high.

![Input noise](plots/input_noise.png)

## Power-down and wake-up

When pd_n falls, clamp rises, ready falls and the settle counter clears at once, asynchronously from the pin. en_sdc, en_tia and en_bias then clear in that order within a few nanoseconds through kit delay cells, so the enables need no clock edge and the clock may stop before pd_n falls. In power-down every current path from avdd is cut, iin is tied to vss so that photocurrent has a path, and ibias is opened by a series switch. The sequencer's clock is gated by a plain AND of clk and pd_n, so while pd_n is low its flops see no edge and the whole chip draws only leakage with the clock running.

When pd_n rises, the gated clock starts at once. A two-flop synchroniser raises en_bias, and a counter clocked after en_bias releases the blocks in order:

| gated clock edges after en_bias | action |
|---|---|
| 3 | en_tia: the TIA and gain control start, and the iin switch opens |
| 7 | en_sdc: the DCOC pair and the converter start |
| 57 | clamp falls and the series gates connect the loads |
| 59 | ready rises |

ready therefore rises about 61 us after pd_n, inside the 100 us limit, with the output settled. A pd_n pulse shorter than a clock period still clears ready and the counter, and ready returns only after a full settle count. If pd_n rises while clk is high, the AND passes a rising edge at once, which can start the synchroniser one edge early; the order and counts between en_bias and ready are unchanged.

The wake-up of the whole chip at tt, highest setting, with 100 nA at the input and then a step to 50 nA:

![Wake-up](plots/wake_up.png)

## Sequencer timing

The sequencer is synthesised to sky130_fd_sc_hd and routed by the kit's stock OpenROAD flow (`make flow`). Its figures are in the table above (seq_setup, seq_hold and seq_route), timed at the slow and the fast Liberty corner with a 5% derate. Its self-checking testbench (`make seq-bench`) runs it around the model, and its reset test (`make seq-reset`) runs the RTL and the gate netlist in Icarus.

## Model

model/turia_model.sv is a real-number SystemVerilog model with the gain table, the TIA and converter poles, a white input noise density, the output common mode, the clamp and the wake-up time constants of each block. The model bench takes its parameters from block simulations at each corner and compares its transimpedance with a separate whole-chain transistor run (the model row). model/turia_tt.params holds the parameters at tt. Figures that come from the model alone, such as the long records in doc/model-records.md, say so.

## Layout

The TIA core is drawn in Magic from the kit's device generators (layout/tia_core.tcl), with the first stage, its load and the replica in a common-centroid group and the string in an isolated p-well. It is 14,750 um2. The rest of the chain is schematic.

![TIA core layout](tia_core_layout.png)

## What is not yet met

Every row that is not yet met stands in signoff/pending with its reason, and `signoff run` prints it on every run.
