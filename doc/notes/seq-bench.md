# Sequencer testbench and reset test

The sequencer is checked in Icarus by two command benches. `seq_bench` runs tb/turia_seq_tb.sv, which drives turia_seq with a 1 MHz clock and feeds its enables and clamp to the real-number model with its noise off, at 100 nA DC and the highest setting (coarse 3, fine 15). It counts failed checks and prints `failures = N` for the row seq_bench. `seq_reset` runs tb/turia_seq_reset_tb.sv on the RTL and on a gate netlist that it synthesises from the same RTL with rtl/synth.tcl, and prints `unknown_outputs = N` for each (row seq_reset). Both compile the kit's functional cell models, so the clock gate and the delay cells of the clear chain are the kit's own cells. You run them with `make seq-bench` and `make seq-reset`, and `SEQ_PARAMS=FILE` selects another model parameter file than model/turia_tt.params.

## What the testbench checks

Every output is registered from the settle counter, so it moves one gated edge after the count that the RTL names. The bench holds each wake-up to these edges, counted from the edge that raises en_bias, in gated edges and in clock edges alike.

| output | count in the RTL | edge after en_bias |
|---|---|---|
| en_tia rises | 3 | 4 |
| en_sdc rises | 7 | 8 |
| clamp falls | 57 | 58 |
| ready rises | 59 | 60 |

| case | what must hold |
|---|---|
| power-up | pd_n starts unknown and is driven low at 20 ns. clamp is high, ready and every enable are low, and nothing is unknown, at each of ten clock edges. |
| wake-up | en_bias rises on the second clock edge after pd_n, then the edges of the table above, each output moving exactly once. ready rises after clamp falls and within 100 us of pd_n. The output at ready is within 1 % of its value 20 us later. |
| clock gate | pd_n rises at 1, 250 and 499 ns after a rising clock edge (clk high) and at 501, 750 and 999 ns (clk low). With clk high a gated edge must come at once and en_bias rises one clock edge earlier. No gated edge may reach the flops while pd_n is low, and the gated clock is never unknown. |
| pd_n pulses | pulses of 0.1, 0.4, 0.9 and 1.5 us after ready, each starting at the six phases above. ready falls and clamp rises within 5 ns, the enables clear in the order en_sdc, en_tia, en_bias, and the wake-up that follows is checked as a whole wake-up, settling included. |
| clock stopped | the clock stops low, then high, before pd_n falls. clamp rises and en_sdc, en_tia and en_bias clear within 5 ns in that order, and ready stays low for 20 us. |
| code change | coarse and fine change while ready is high (to 2 and 15, 2 and 6, 0 and 0, then back to 3 and 15). No sequencer output moves. The transimpedance, from a step of the input from 100 nA to 50 nA, must be within 1 % of conv_gain times r_string_ohm of the new code in the parameter file, and the output must move by that gain times the change of resistance. |

The kit's functional cell models have no delay, so the clear chain acts within one time step. The bench checks the order of the clears by the order in which the monitors see them.

The reset test starts four copies of the sequencer from unknown flops and an unknown pd_n, with the clock running, stopped low, stopped high and undriven while pd_n falls. Each copy then wakes up to ready and is powered down again, with the clock stopped in the last three. Every output is judged from 10 ns after pd_n first falls to the end of the run, because the flops of the gate netlist answer after a unit delay.

## Results

These figures come from the RTL and the real-number model in Icarus, `make seq-bench` and `make seq-reset`. The tt parameter file was not generated yet, so seq_bench ran with an interim parameter set whose converter pole (pole_conv_hz) is 300 kHz.

| figure | value |
|---|---|
| seq_bench failures | 33, every one the output at ready (below) |
| wake-up, pd_n to ready, 33 wake-ups | 60.50 to 61.50 us |
| output at ready against its settled value | 2.31 % at every wake-up |
| transimpedance after a code change, against the table | within 0.01 % at all four codes |
| seq_reset unknown outputs, RTL | 0 |
| seq_reset unknown outputs, gate netlist | 0 |

Time from the end of each pd_n pulse to ready, in us. In every case ready fell and clamp rose in the time step of the pd_n fall, the enables cleared in order, and ready returned only after the full count of 60 edges from en_bias.

| pulse | 1 ns | 250 ns | 499 ns | 501 ns | 750 ns | 999 ns |
|---|---|---|---|---|---|---|
| 0.1 us | 60.90 | 60.65 | 61.40 | 61.40 | 61.15 | 60.90 |
| 0.4 us | 60.60 | 61.35 | 61.10 | 61.10 | 60.85 | 60.60 |
| 0.9 us | 61.10 | 60.85 | 60.60 | 60.60 | 61.35 | 61.10 |
| 1.5 us | 61.50 | 61.25 | 61.00 | 61.00 | 60.75 | 60.50 |

## The first gated edge

The clock gate is an AND of clk and pd_n. When pd_n rises while clk is low, the first gated edge is the next rising edge of clk, and ready comes 62 clock edges after pd_n (61.0 to 61.5 us). When pd_n rises while clk is high, the AND passes a rising edge at once, sync_first is set by it, and en_bias rises on the first rising edge of clk, so ready comes one clock earlier (60.5 to 61.0 us). The order and counts from en_bias to ready are the same in both cases.

Note that this early edge reaches sync_first together with the release of its own reset. In silicon it may therefore be missed or leave sync_first metastable. A missed edge costs only the one edge that it gained, and en_bias, the second stage of the synchroniser, samples sync_first a full clock period later. The RTL simulation always takes the edge.

## Failures met

**Output at ready 2.3 % from settled.** The model releases the outputs with the converter pole as their time constant (0.53 us at 300 kHz), and ready follows unclamp by two clock edges, 2 us or 3.8 time constants. The transistor-level chip bench gives 0.0001 % at ready (row settle), because the op-amp output is already settled behind the series gate while the clamp holds. No fix was made in the sequencer. With the same model and parameters, runs with pole_conv_hz at 350, 380 and 400 kHz gave 1.23, 0.84 and 0.66 % at ready, and a run at 3 MHz gave no failure at all, so the row must be judged again with the generated tt parameter file.

**Flops unknown with pd_n low from time 0.** A testbench variable declared as `logic pd_n = 0` gives the RTL's flops no negedge of pd_n, so they stay unknown although pd_n is low. The benches start pd_n unknown and drive it low, which is the edge that the asynchronous clears need. In silicon the clears act on the level, so this concerns the simulation alone.

**String parameter not passed to the model.** Icarus 13 stops with "Unable to bind variable" when a testbench parameter of type string is handed on to the model's PARAMS. The parameter file now comes in as the macro TURIA_PARAMS.

**Unknown outputs counted at the pd_n edge.** The first reset test judged the outputs in the same time step as the pd_n fall and counted all 20 as unknown. Judging now starts 10 ns after pd_n first falls.

**Wake-up that passed on a stuck ready.** With ready cleared only on a clock edge, ready stayed high through a pd_n pulse, and the wake-up check returned at once because it waited for ready to be high. It now waits for a rise of ready after pd_n rises.

**Transimpedance 0.6 % off after a code change.** After 20 us the three cascaded poles of the model had not settled at coarse 2, fine 6. Each step of the code change now waits 40 us.

**Empty seed under signoff.** signoff sets SIGNOFF_SEED empty for a bench with no corners, and the runner failed to read it. An empty seed now means seed 1. The seed does not change any figure while the model's noise is off.
