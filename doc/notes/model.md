# Real-number model

model/turia_model.sv is a real-number SystemVerilog model of the analog chain. It reads its parameters from a text file, and the model bench takes every parameter from block simulations at the corner that signoff gives it. The sequencer's testbench reads the tt file, model/turia_tt.params, which `make model-params` writes.

## Equations

The model advances in steps of Δt = 20 ns. Each state x moves toward its target with one first-order step, x ← target + (x - target) e^(-Δt/τ). A pole p gives τ = 1 / (2π p), and a 1% settling time w gives τ = w / ln 100.

| state | target | time constant |
|---|---|---|
| bias level b | 1 while en_bias is high, else 0 at once | wake_bias_us (the NMOS mirror gate of bias settling to 1%) |
| TIA level t | b while en_tia is high, else 0 at once | wake_tia_us |
| converter level s | t while en_sdc is high, else 0 at once | wake_sdc_us |
| v_tia (tia - vrep) | t · r_string_ohm[code] · (iin + i_n) | pole_tia_hz[code] |
| v_d (outp_i - outn_i) | s · (conv_gain · v_tia + offset_v + (dcoc - 8) · dcoc_step_v), held within ±swing_v | pole_conv_hz |
| outp, outn, clamp low | vcm + cm_offset_v ± v_d / 2 | clamp_tau_us |
| outp, outn, clamp high | vcm | clamp_tau_us |

The outputs follow v_d through the clamp's series gates into the 2 pF loads, which settle in some ns, so they share clamp_tau_us with the clamped state. Once the converter's pole fell to 148 kHz, a second pole_conv_hz on the outputs left them 15.6% short at ready, 2 us after the clamp opened, while the transistor chip bench settles within 0.16% there.

The code is 16 · coarse + fine. The input noise i_n is a Gaussian draw at every step with σ = noise_a_rthz · √(1 / (2Δt)), which gives a white one-sided density of noise_a_rthz up to the model's poles. An unknown code holds v_tia, and an unknown DCOC code leaves the DCOC term out.

## Parameters

The bench (bench/model.py) runs four decks in $SIGNOFF_DIR. Each block is the subcircuit from $SIGNOFF_NETLIST (tia_core as extracted from its layout, capacitance only, the others from their schematics), with the chain's estimated wire loads, a 1 pF photodiode at iin and the next stage as its load.

| parameter | deck | how it is taken |
|---|---|---|
| r_string_ohm (64) | model_tia.sp: bias, tia_core and gain_ctrl, with dcoc as the load | slope of v(tia) - v(iin) against the input current over a DC sweep either side of zero, sized to about 5 mV of string drop |
| pole_tia_hz (64) | model_tia.sp, AC from 100 Hz to 100 MHz | -3 dB frequency of v(tia, vrep) under its 100 Hz value, or the frequency of its peak where it peaks by more than 1 dB first |
| noise_a_rthz | model_tia.sp, .noise at the highest setting | input-referred density at 1 kHz |
| conv_gain | model_conv.sp: bias, dcoc, sdc and out_clamp with the 2 pF loads, tia and vrep from sources at the TIA's own levels with no input | slope of v(outp, outn) against tia within 10 mV of the level |
| swing_v | model_conv.sp, tia swept from 0 V to the supply | excursion of v(outp, outn) from its level where the incremental gain has fallen to half |
| offset_v, cm_offset_v | model_conv.sp, operating point at DCOC code 8 | outp - outn, and (outp + outn) / 2 - 0.9 V |
| dcoc_step_v | model_conv.sp, operating point at each DCOC code | least-squares slope of outp - outn over codes 5 to 11 |
| pole_conv_hz | model_conv.sp, AC of tia | -3 dB frequency of v(outp, outn) |
| wake_bias_us, wake_tia_us, wake_sdc_us | model_wake.sp: the whole afe, 100 nA at the highest setting, each enable 10 to 60 us after the one before | 1% settling of the NMOS mirror gate of bias, of tia - vrep and of outp_i - outn_i after each enable |
| clamp_tau_us | model_wake.sp, clamp raised again after 10 us | 1% settling of outp - outn toward zero, over ln 100 |

The noise density is sized at 1 kHz, the frequency of the specification's noise row and of the model's agreement. The TIA's .noise falls from 0.25 pA/rtHz (rms over 100 Hz to 1 kHz) to 0.15 pA/rtHz (10 to 20 kHz) at tt, so a white density sized at 1 kHz overstates the noise above it by up to 1.4 times and understates the flicker below it. It is the TIA's own noise. The level shifter and the converter add their noise in the chain's own .noise bench, which the model leaves out.

Then bench/model.py writes turia_model.params and model_figures.md (the gain table, poles, noise density and settling times) in $SIGNOFF_DIR. It runs the model in Icarus (model/tz_tb.sv) with a 10 nA, 1 kHz sine at each coarse setting with fine 0 and 15, noise off, after the clamp has opened, and takes the transimpedance from the 1 kHz component of outp - outn over two whole periods. Apart from that, model_chain.sp runs the whole afe with sdc and its loads, as bench/tz.sp does, at the same eight settings, and takes its transimpedance at 1 kHz. No number of that run enters the parameters. The bench prints tz_err_db, the magnitude of the difference, once for each setting.

## Agreement

tz_err_db from `signoff run signoff/turia.toml --only spec,faults -j 2` at commit fd19885, with the extracted tia_core and the other blocks from their schematics. The model row allows at most 0.5 dB and was met at all three corners. The whole-chip benches of that run did not start, because the sequencer netlist (make seq) had not been built in that work tree, so the run says nothing about their rows.

| coarse | fine | tt | ss | ff |
|---|---|---|---|---|
| 0 | 0 | 0.105 | 0.151 | 0.081 |
| 0 | 15 | 0.030 | 0.051 | 0.024 |
| 1 | 0 | 0.075 | 0.113 | 0.055 |
| 1 | 15 | 0.010 | 0.025 | 0.006 |
| 2 | 0 | 0.049 | 0.076 | 0.035 |
| 2 | 15 | 0.010 | 0.000 | 0.009 |
| 3 | 0 | 0.031 | 0.050 | 0.020 |
| 3 | 15 | 0.025 | 0.020 | 0.022 |

The largest error is at the lowest setting, where the model is 0.08 to 0.15 dB high. The model uses the string's own resistance, while the chain's transimpedance also carries the finite gain of the TIA loop, which is lowest when the string is smallest.

Each corner's run takes about 3 minutes on one core, most of it in the 64 DC and AC runs of model_tia.sp.

The offset, the DCOC step and the converter settling below come from `make model-params` on the finer DCOC DAC (LSB 0.703 uA, see the note DCOC step and range), which changed no other figure of this table.

| figure at tt | value |
|---|---|
| string, lowest and highest setting | 1203 ohm and 0.8665 Mohm |
| converter gain | 1.9404 |
| TIA pole, highest setting | 92.1 kHz |
| converter pole | 650 kHz |
| input noise at 1 kHz, highest setting | 0.198 pA/rtHz |
| offset at DCOC code 8, output common mode error | -0.76 mV, 2.54 mV |
| DCOC step | -2.56 mV per code |
| converter clip | 1.331 V |
| settling of bias, TIA and converter to 1% | 0.05, 16.8 and 1.33 us |
| clamp time constant | 9.2 ns |

## Planted fault

The fault gain_ctrl_fine_taps_swapped (tests/faults/gain_ctrl_fine_taps_swapped.patch) connects the mux pair of fine codes 6 and 7 to their taps the wrong way round. The model bench on a patched copy at tt moved the gain table at codes 6 and 7 of every coarse setting and left the eight agreement settings unchanged.

| coarse | fine 6, clean | fine 6, patched | fine 7, clean | fine 7, patched |
|---|---|---|---|---|
| 0 | 6186 ohm | 8240 ohm (+2.49 dB) | 8246 ohm | 6192 ohm (-2.49 dB) |
| 1 | 8277 ohm | 11530 ohm (+2.88 dB) | 11540 ohm | 8287 ohm (-2.87 dB) |
| 2 | 11640 ohm | 17010 ohm (+3.29 dB) | 17020 ohm | 11660 ohm (-3.29 dB) |
| 3 | 17320 ohm | 26550 ohm (+3.71 dB) | 26580 ohm | 17350 ohm (-3.71 dB) |

The fault fails the fine_step_min row in the same signoff run, whose smallest step between adjacent fine codes turns negative (-3.51 to -3.84 dB at the three corners).

## Limits of the model

- The string is linear in the model. The transistors expand at large inputs: at the highest setting and tt, 100 nA gives 99.8 mV of tia - vrep in model_wake.sp, against 86.7 mV from the small-signal resistance, so the model reads 1.2 dB low there.
- The DCOC step is one slope. On the transistors at tt and coarse 3 the step is about 2.7 mV per code below code 8 and 2.4 mV above it (dcoc_range bench).
- The noise is white and comes from the TIA alone.
- The converter does not clip at the bottom of the sweep (v(outp, outn) is still linear at tia = 0 V), so swing_v is the top clip, and the model holds both sides to it.

## Failures met

| failure | cause | fix |
|---|---|---|
| A deck of the chain run by hand gave 123.7 dBohm at the highest setting against 124.5 dBohm from signoff. | signoff's own start-up file sets ngspice's compatibility mode (ngbehavior=hsa) for the kit's models. | The decks run only from the command bench, which inherits signoff's SPICE_USERINIT_DIR. |
| The DC sweeps of model_tia.sp kept one point at some codes. | A sweep from -step to +step in increments of 2 step lost its end point to rounding. | The sweep ends at 1.001 step. |
| The string's sweep size from the code below failed with "RHS invalid". | ngspice keeps vectors per plot, so a vector made before the DC sweep is gone after it. | The step is kept in a control variable between analyses. |
| The converter's clip was not found. | The level shifter and the converter stay linear down to tia = 0 V, so only the top of the sweep clips. | The sweep runs from 0 V to the supply, and the clip is taken from the side that clips. |
| At ss the TIA's pole was not found at the lowest codes. | Where the string is smallest, v(tia, vrep) peaks by up to 3.6 dB near 0.5 to 1 MHz and stays above -3 dB up to 10 MHz. | The AC run goes to 100 MHz, and a response that peaks by more than 1 dB gives its peak frequency. |
| The first wake-up deck gave a TIA settling time cut short by en_sdc. | At the highest setting the TIA takes about 17 us to settle to 1% because the coarse servo overshoots once. | en_tia now has 40 us before en_sdc. |
| On the regulated rail the TIA took 36 us to settle at ss, beyond the 32 us that the settling measurement accepts in a 40 us window, and the model bench stopped at ss in the sign-off run of commit f440be4. | The stage currents are lower on the 1.54 V rail, and the coarse servo still overshoots once. | en_tia now has 60 us before en_sdc, and the deck runs to 120 us. |
| Icarus 13 stopped at elaboration with "Unable to bind variable" on the model's PARAMS. | It cannot pass a parameter on to a string parameter of an instance. | The testbenches take the parameter file as a macro (MODEL_PARAMS). |
