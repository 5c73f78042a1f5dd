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

The results below come from the repaired design of commit e09d527: the regulator with a standard pass device and its rail tied to avdd in power-down, the converter's pole at 160 kHz and the drawn converter path. The findings further down come from earlier runs and name their own designs.

## Running the crossings

You run every crossing with:

```
make crossings
```

The target builds the sequencer netlist and then runs `signoff sim bench/crossings.toml tz bw noise thd stab cm pd gain_table psrr peak --corner CORNER -j 2 --samples 0` once for each crossing. `CROSSING_JOBS=N` sets how many simulations run at a time. signoff prints each figure and each row against its limit, and leaves its table in build/crossings/CORNER/spec/table.md. Mismatch rows (cm_mismatch) are left out, so each bench runs once at each crossing. The psrr row sets the supply itself, so at each crossing psrr runs at 1.7 and at 1.9 V. The target exits non-zero when a row is missed or a bench fails at any crossing, after every crossing has run.

## Results

The table gives the worst value of each row at each crossing from one `make crossings CROSSING_JOBS=4` on the work tree that became commit e09d527 (its circuits, benches and configurations as committed), with the run's tables in build/crossings/CORNER/spec/table.md and values.csv. tia_core, bias, dcoc, sdc_opamp, sdc_res and out_clamp were simulated as extracted from their layouts (capacitance only), and the regulator, gain_ctrl and the sequencer's cells from their schematics, with junction areas and estimated wire loads. The whole run took 26 minutes with four simulations at a time. Every row was met at every crossing and no bench stopped.

| row | limit | unit | ss_hot | ff_cold_low | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| tz_high | at least 120 | dBohm | 127.9 | 124.9 | 125.7 | 126.4 | 126.8 |
| tz_low | at most 80 | dBohm | 70.58 | 67.66 | 70.55 | 67.42 | 71.45 |
| bw | at least 20 | kHz | 24.96 | 44.17 | 39.89 | 29.19 | 35.99 |
| irn_1k | at most 0.4 | pA/rtHz | 0.2107 | 0.2387 | 0.2555 | 0.2239 | 0.2117 |
| irn_20k | at most 0.4 | pA/rtHz | 0.185 | 0.1688 | 0.1929 | 0.1797 | 0.1668 |
| thd | at most -36 | dBc | -48.57 | -48.27 | -48.64 | -49.82 | -46.11 |
| ipd | at most 200 | nA | 0.9315 | 0.3986 | 4.587 | 0.6343 | 0.4616 |
| cm | at most 10 | mV | 2.761 | 2.368 | 3.127 | 2.535 | 2.438 |
| pm_tia | at least 50 | deg | 78.71 | 75.92 | 75.27 | 78.69 | 75.88 |
| pm_amp | at least 50 | deg | 65.66 | 59.94 | 59.73 | 67.23 | 58.09 |
| dynamic_range (reported) |  | dB | 102.7 | 102.5 | 101.6 | 102.6 | 103.1 |
| seq_standby (reported) |  | nA | 0.5957 | 0.5717 | 5.120 | 0.7846 | 0.6504 |
| coarse_span | at least 12 | dB | 15.95 | 16.67 | 15.88 | 16.26 | 16.34 |
| fine_step_min | at least 1 | dB | 2.648 | 2.459 | 2.499 | 2.443 | 2.426 |
| coarse_step_min | at least 0 | dB | 5.133 | 5.209 | 5.092 | 5.159 | 5.222 |
| psrr | at least 40 | dB | 56.27 | 55.07 | 59.01 | 58.28 | 49.04 |
| pm_tia_20p | at least 50 | deg | 64.10 | 58.55 | 56.04 | 64.11 | 58.23 |
| peak_1p | at most 1 | dB | 0.006597 | 0.002095 | 0.002586 | 0.004747 | 0.003197 |
| peak_20p | at most 3 | dB | 0.004778 | 0.04946 | 0.001841 | 0.003677 | 0.2423 |
| chip_standby | at most 50 | nA | 1.527 | 0.9703 | 9.707 | 1.419 | 1.112 |
| irn_20k_20p | at most 0.4 | pA/rtHz | 0.3821 | 0.3054 | 0.3655 | 0.3339 | 0.3449 |

The ipd row is stated at ff, 1.9 V and 85 C, and it is printed here at each crossing against the same limit. The rows chip_standby and irn_20k_20p come from the pd and noise benches, which the crossings run anyway.

psrr holds at both ends of the supply at every crossing, 49.0 dB at worst (ss_rc_low). The closest approaches are the input noise at 20 kHz with 20 pF at ss_hot (0.382 pA/rtHz), pm_amp at ss_rc_low (58.1 degrees) and the bandwidth at ss_hot (25.0 kHz). The CI corner ss (-20 C, 1.7 V) is colder than every crossing and is where psrr misses, lit at fine 0 (signoff/pending).

## Findings

These findings come from the runs on earlier designs that each names.

### Sequencer standby current at the slow crossings

The reported sequencer standby current (pd.iseq_pd_na, dvdd with the clock running in power-down) is 3750 nA at ss_hot and 2997 nA at ss_rc_low, against 235 to 407 nA at the fast crossings. Most of it is not switching current. Between clock edges dvdd still draws 3.54 uA at ss_hot and 2.78 uA at ss_rc_low, while it draws under 5 nA at the fast crossings.

An operating point of the ss_hot pd deck, with pd_n low, draws the same 3.54 uA from dvdd. Each of the six dlygate4sd3_1 cells in the clear chain carries 589 nA through its pfet_01v8_hvt of W 0.42 um and L 0.5 um (X1), although the gate of that device sits at dvdd and it should be off. The nfet beside it (X5) is on and sinks the current. The same device carries 87 nA at ss and -20 C, and 2.5e-17 A at tt.

An off device should leak less at ss than at tt, so this current comes from the model and not from the sequencer. With its model checks enabled, ngspice rejects this pfet_01v8_hvt bin at ss and 85 C ("Pclm = -0.187 is not positive", "Dsub = -0.140 is negative"). The .spiceinit of signoff's runs sets `ng_nomodcheck`, so the simulation goes on with the model outside its valid range. At the CI ss corner the same error adds about 520 nA to the figure. The row is reported at ff alone and the ipd row counts avdd and vcm, so no row of the specification is affected. A whole-chip standby row that included dvdd at a slow corner would be.

The clear chain has since been rebuilt from dlymetal6s6s_1, whose devices all pass the model checks at ss (doc/notes/seq-delay-cells.md), and chip_standby is now held at ss as well. The pd bench alone was run again at the two slow crossings with the new chain (`signoff sim bench/crossings.toml pd --corner ss_hot --samples 0`, and the same at ss_rc_low). The sequencer then draws 0.596 nA from dvdd at ss_hot and 0.651 nA at ss_rc_low, and the whole chip 1.86 nA and 0.884 nA. The other benches and the table above were not run again.
