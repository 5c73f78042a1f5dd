# Crossing corners

CI holds every row at three corners: tt (1.8 V, 27 C), ss (1.7 V, -20 C, resistors and capacitors high) and ff (1.9 V, 85 C, resistors and capacitors low). The specification allows 1.7 to 1.9 V, -20 to 85 C, slow and fast process and either resistor and capacitor corner, so the short benches are also run once, outside CI, at the crossings that the three corners leave out.

| crossing | process | avdd and dvdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.7 V | 85 C | high |
| ff_cold_low | ff | 1.7 V | -20 C | low |
| ff_hot_low | ff | 1.7 V | 85 C | low |
| ff_rc_high | ff | 1.8 V | 27 C | high |
| ss_rc_low | ss | 1.8 V | 27 C | low |

These corners are defined in bench/crossings.toml, which includes signoff/turia.toml and adds them as its own `[[corner]]` entries. It lies outside signoff/, so CI never runs it.

The results below come from a design before the regulated rail of tia_core and gain_ctrl, the 1/20 stage 2, the switched Cf and the finer DCOC step. The crossings have not been run again since those changes, so they stand for that earlier design only. `make crossings` now also runs the psrr bench.

## Running the crossings

You run every crossing with:

```
make crossings
```

The target builds the sequencer netlist and then runs `signoff sim bench/crossings.toml tz bw noise thd stab cm pd gain_table --corner CORNER --samples 0` once for each crossing, two simulations at a time. signoff prints each figure and each row against its limit, and leaves its table in build/crossings/CORNER/spec/table.md. Mismatch rows (cm_mismatch) are left out, so each bench runs once at each crossing. The target exits non-zero when a row is missed or a bench fails at any crossing, after every crossing has run.

## Results

The table below gives the worst value of each row at each crossing from one `make crossings` on commit 5fab5f8, which holds the coarse servo and the drawn core, with the run's tables in build/crossings/CORNER/spec/table.md. The TIA core was simulated as extracted from its layout (capacitance only) and every other block from its schematic, with junction areas and estimated wire loads. The row coarse_step_min was added to the gain_table post-processing while the run was under way, after its ss_hot part, so its ss_hot value comes from one more `signoff sim bench/crossings.toml gain_table --corner ss_hot` on the same circuit. The whole run took 25 minutes with two simulations at a time. Every row was met at every crossing and no bench stopped.

| row | limit | unit | ss_hot | ff_cold_low | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| tz_high | at least 120 | dBohm | 127.0 | 123.3 | 124.9 | 124.0 | 125.3 |
| tz_low | at most 80 | dBohm | 69.70 | 66.10 | 69.82 | 65.18 | 70.17 |
| bw | at least 20 | kHz | 61.32 | 120.9 | 98.47 | 84.87 | 95.38 |
| irn_1k | at most 0.4 | pA/rtHz | 0.2177 | 0.2620 | 0.2584 | 0.2695 | 0.2344 |
| irn_20k | at most 0.4 | pA/rtHz | 0.1754 | 0.1789 | 0.1919 | 0.1955 | 0.1710 |
| thd | at most -36 | dBc | -51.81 | -53.08 | -51.76 | -56.71 | -50.10 |
| ipd | at most 200 | nA | 1.260 | 0.2107 | 4.821 | 0.3992 | 0.2334 |
| cm | at most 10 | mV | 2.823 | 2.513 | 3.262 | 2.679 | 2.510 |
| pm_tia | at least 50 | deg | 62.94 | 58.29 | 59.03 | 62.46 | 59.20 |
| pm_amp | at least 50 | deg | 68.18 | 65.54 | 67.74 | 71.85 | 64.01 |
| coarse_span | at least 12 | dB | 15.65 | 16.36 | 15.61 | 16.07 | 16.18 |
| fine_step_min | at least 1 | dB | 2.555 | 2.293 | 2.471 | 2.067 | 2.449 |
| coarse_step_min | at least 0 | dB | 5.010 | 5.090 | 4.982 | 5.077 | 5.136 |
| dynamic_range (reported) | | dB | 102.6 | 101.7 | 101.5 | 101.2 | 102.4 |
| seq_standby (reported) | | nA | 3750 | 235.2 | 406.9 | 379.5 | 2997 |

The ipd row is stated at ff, 1.9 V and 85 C, and it is printed here at each crossing against the same limit. The mismatch row cm_mismatch is left out.

The closest approaches are the TIA margin at the fast crossings at 1.7 V (58.3 degrees at ff_cold_low), the highest-setting transimpedance at ff_cold_low (123.3 dBohm) and the input noise with resistors and capacitors high at the fast process (0.270 pA/rtHz at 1 kHz). The slow crossings give the lowest bandwidth (61.3 kHz at ss_hot) and the highest tz_low (70.2 dBohm at ss_rc_low).

The same run on the first coarse-gain circuit, with every block a schematic, also met every row at the five crossings. That circuit was replaced by the coarse servo and its figures are not kept here.

## Findings

### Sequencer standby current at the slow crossings

The reported sequencer standby current (pd.iseq_pd_na, dvdd with the clock running in power-down) is 3750 nA at ss_hot and 2997 nA at ss_rc_low, against 235 to 407 nA at the fast crossings. Most of it is not switching current. Between clock edges dvdd still draws 3.54 uA at ss_hot and 2.78 uA at ss_rc_low, while it draws under 5 nA at the fast crossings.

An operating point of the ss_hot pd deck, with pd_n low, draws the same 3.54 uA from dvdd. Each of the six dlygate4sd3_1 cells in the clear chain carries 589 nA through its pfet_01v8_hvt of W 0.42 um and L 0.5 um (X1), although the gate of that device sits at dvdd and it should be off. The nfet beside it (X5) is on and sinks the current. The same device carries 87 nA at ss and -20 C, and 2.5e-17 A at tt.

An off device should leak less at ss than at tt, so this current comes from the model and not from the sequencer. With its model checks enabled, ngspice rejects this pfet_01v8_hvt bin at ss and 85 C ("Pclm = -0.187 is not positive", "Dsub = -0.140 is negative"). The .spiceinit of signoff's runs sets `ng_nomodcheck`, so the simulation goes on with the model outside its valid range. At the CI ss corner the same error adds about 520 nA to the figure. The row is reported at ff alone and the ipd row counts avdd and vcm, so no row of the specification is affected. A whole-chip standby row that included dvdd at a slow corner would be.

The clear chain has since been rebuilt from dlymetal6s6s_1, whose devices all pass the model checks at ss (doc/notes/seq-delay-cells.md), and chip_standby is now held at ss as well. The pd bench alone was run again at the two slow crossings with the new chain (`signoff sim bench/crossings.toml pd --corner ss_hot --samples 0`, and the same at ss_rc_low). The sequencer then draws 0.596 nA from dvdd at ss_hot and 0.651 nA at ss_rc_low, and the whole chip 1.86 nA and 0.884 nA. The other benches and the table above were not run again.
