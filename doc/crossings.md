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

## Running the crossings

You run every crossing with:

```
make crossings
```

The target builds the sequencer netlist and then runs `signoff sim bench/crossings.toml tz bw noise thd stab cm pd gain_table --corner CORNER --samples 0` once for each crossing, two simulations at a time. signoff prints each figure and each row against its limit, and leaves its table in build/crossings/CORNER/spec/table.md. Mismatch rows (cm_mismatch) are left out, so each bench runs once at each crossing. The target exits non-zero when a row is missed or a bench fails at any crossing, after every crossing has run.

## Results

The table below is build/crossings/table.md from one `make crossings` on branch crossings, with the circuit of commit c339f6d. Every block was simulated from its schematic, with junction areas and estimated wire loads. No block is drawn yet. The whole run took 6 minutes. When the design changes, run the target again and replace this table, the line above it and the findings below.

| row | figure | limit | unit | ss_hot | ff_cold_low | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|
| tz_high | tz.tz_high_db | at least 120 | dBohm | 129.9 met | 126.3 met | 128.0 met | 127.3 met | 128.4 met |
| tz_low | tz.tz_low_db | at most 80 | dBohm | 71.37 met | 67.76 met | 72.1 met | 66.6 met | 72.42 met |
| bw | bw.bw_khz | at least 20 | kHz | 43.9 met | 85.52 met | 69.5 met | 58.46 met | 66.09 met |
| irn_1k | noise.irn_1k_pa | at most 0.4 | pA/rtHz | 0.1534 met | 0.1766 met | 0.1785 met | 0.1781 met | 0.157 met |
| irn_20k | noise.irn_20k_pa | at most 0.4 | pA/rtHz | 0.1324 met | 0.1325 met | 0.1433 met | 0.1424 met | 0.1253 met |
| thd | thd.thd_dbc | at most -36 | dBc | -48.64 met | -49.71 met | -47.52 met | -53.58 met | -46.38 met |
| ipd | pd.ipd_na | at most 200 | nA | 1.231 met | 0.1984 met | 4.791 met | 0.3821 met | 0.2219 met |
| cm | cm.cm_err_mv | at most 10 | mV | 2.848 met | 2.529 met | 3.285 met | 2.694 met | 2.531 met |
| pm_tia | stab.pm_tia_deg | at least 50 | deg | 70.1 met | 66.77 met | 70.86 met | 75.43 met | 66.95 met |
| pm_amp | stab.pm_amp_deg | at least 50 | deg | 76.61 met | 68.75 met | 67.72 met | 78.57 met | 67.55 met |
| dynamic_range (stretch) | noise.dr_db | reported | dB | 105.3 | 104.7 | 104.3 | 104.3 | 105.4 |
| seq_standby (stretch) | pd.iseq_pd_na | reported | nA | 3750.0 | 235.2 | 406.9 | 379.5 | 2997.0 |

Benches: tz, bw, noise, thd, stab, cm, pd. This configuration has no gain_table bench. Mismatch rows left out: cm_mismatch.

Every row was met at every crossing and no bench stopped. The ipd row is stated at ff, 1.9 V and 85 C, and it is printed here at each crossing against the same limit.

## Findings

### Sequencer standby current at the slow crossings

The reported sequencer standby current (pd.iseq_pd_na, dvdd with the clock running in power-down) is 3750 nA at ss_hot and 2997 nA at ss_rc_low, against 235 to 407 nA at the fast crossings. Most of it is not switching current. Between clock edges dvdd still draws 3.54 uA at ss_hot and 2.78 uA at ss_rc_low, while it draws under 5 nA at the fast crossings.

An operating point of the ss_hot pd deck, with pd_n low, draws the same 3.54 uA from dvdd. Each of the six dlygate4sd3_1 cells in the clear chain carries 589 nA through its pfet_01v8_hvt of W 0.42 um and L 0.5 um (X1), although the gate of that device sits at dvdd and it should be off. The nfet beside it (X5) is on and sinks the current. The same device carries 87 nA at ss and -20 C, and 2.5e-17 A at tt.

An off device should leak less at ss than at tt, so this current comes from the model and not from the sequencer. With its model checks enabled, ngspice rejects this pfet_01v8_hvt bin at ss and 85 C ("Pclm = -0.187 is not positive", "Dsub = -0.140 is negative"). The .spiceinit of signoff's runs sets `ng_nomodcheck`, so the simulation goes on with the model outside its valid range. At the CI ss corner the same error adds about 520 nA to the figure. The row is reported at ff alone and the ipd row counts avdd and vcm, so no row of the specification is affected. A whole-chip standby row that included dvdd at a slow corner would be.

### Closest approaches

No figure came near its limit. The lowest bandwidth (43.9 kHz) and the highest tz_low (72.42 dBohm) and THD (-46.38 dBc) were all seen at the slow crossings. The lowest loop margins were 66.77 degrees (pm_tia, ff_cold_low) and 67.55 degrees (pm_amp, ss_rc_low).
