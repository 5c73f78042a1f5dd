# TIA compensation for photodiodes of 1 to 20 pF

The TIA has 4 pF of Cf across the string at every setting, and a second MIM of 8 pF (xcfs) that an nfet_01v8 switch (xsw_cf) joins to fb at every code except the top four (coarse 2 and 3 with fine 14 and 15). gain_ctrl decodes those codes into cf_narrow, and a small inverter inside tia_core turns it into the switch gate cf_wide. Cc stays at 1.6 pF. With 20 pF at iin, as a wrist photodiode of a few square millimetres gives, the TIA loop keeps at least 50 degrees at every coarse and fine code, and the input noise at 20 kHz at the highest setting is at most 0.4 pA/rtHz. The sections below record how the design got there: the first attempt switched 4 pF with coarse1 alone and met the rows at fine 0 and 15, and two more attempts closed the fine codes in between.

| device | size | reason |
|---|---|---|
| xcf | MIM 63.2 x 31.6 um, 4 pF | 50 degrees with 20 pF at coarse 2 and 3, while the bandwidth at ss and coarse 3 stays above 30 kHz |
| xcfs | MIM 63.2 x 31.6 um, 4 pF | 8 pF in all at coarse 0 and 1, where R sits near the worst value for the loop |
| xsw_cf | nfet_01v8, W 8 um (two fingers), L 0.5 um | under 2 kohm at 1 V of gate drive at ss, which puts the pole of the switch and xcfs above 20 MHz |
| xinv_cf_p, xinv_cf_n | W 1 um, L 0.5 um | a static code, sized as the enable inverter |

## Why the margin falls with a large photodiode

The feedback factor of the loop is (1 + s R Cf) / (1 + s R (Cf + Cin)). Between its pole and its zero the loop gain falls as a double integrator, and the phase lag of the pair peaks at asin((r - 1) / (r + 1)), where r = (Cf + Cin) / Cf. The peak falls at the crossover when R is about 1 / (wu Cf), with wu the unity-gain frequency of the amplifier (about 2 pi times 300 kHz at tt). With 2 pF of Cf and 20 pF at iin, r is about 11 and the lag reaches 56 degrees, at R of a few hundred kohm. That is coarse 0 and 1 at fine 15, where the old design had 32 to 35 degrees.

A larger Cf lowers r, but the highest setting limits it. There the bandwidth falls as 1 / (R Cf), and the noise at 20 kHz grows with Cin + Cf because the amplifier's voltage noise is referred to the input through that capacitance. A fixed 8 pF would leave about 17 kHz of bandwidth at ss. A smaller Cc raises wu and helps coarse 2 and 3 at fine 15, but it costs margin at fine 0, where the crossover is already above 1 MHz (52 degrees at coarse 3, fine 0 with 0.8 pF at tt, in the scratch deck described under Limits of the result). The capacitance was therefore split by coarse code. At coarse 0 and 1 the string R is at most about 250 kohm, so 8 pF still leaves 59 kHz at ss.

When the switch is off, the plate cfs floats and only its junction leakage reaches fb, and the 4 pF of xcfs hangs in series with 4 fF of wiring from cfs to fb. When it is on, its resistance adds a pole near 40 MHz and its thermal noise is negligible against the string's.

## Attempt 1, fine 0 and 15 (met)

The change above, drawn in layout/tia_core.tcl and simulated as extracted (capacitance only) in every chain bench, with every other block from its schematic. `make layout` is DRC clean and `signoff extract signoff/tia_core.toml tia_core` matches. The table gives the worst value of each row at each corner.

| row | limit | tt | ss | ff | before, worst |
|---|---|---|---|---|---|
| pm_tia_20p | at least 50 deg | 56.1 | 54.7 | 55.7 | 32.2 (ff) |
| irn_20k_20p | at most 0.4 pA/rtHz | 0.333 | 0.310 | 0.364 | 0.320 (tt) |
| pm_tia | at least 50 deg | 77.1 | 76.9 | 75.2 | 59.3 (ff) |
| bw | at least 20 kHz | 43.4 | 33.7 | 51.2 | 71.2 (ss) |
| irn_1k | at most 0.4 pA/rtHz | 0.255 | 0.208 | 0.288 | 0.287 (ff) |
| irn_20k | at most 0.4 pA/rtHz | 0.194 | 0.170 | 0.214 | 0.206 (ff) |
| tz_high | at least 120 dBohm | 124.5 | 125.9 | 124.0 | 124.0 (ff) |
| tz_low | at most 80 dBohm | 67.3 | 66.3 | 69.2 | 69.2 (ff) |
| thd | at most -36 dBc | -54.6 | -52.2 | -53.9 | -52.2 (ss) |
| coarse_span | at least 12 dB | 16.13 | 16.45 | 15.94 | 15.9 (ff) |
| fine_step_min | at least 1 dB | 2.29 | 2.39 | 2.35 | 2.29 (tt) |
| coarse_step_min | at least 0 dB | 5.11 | 5.15 | 5.10 | 5.10 (ff) |
| trip_offset | at most 10 mV | 3.02 | 0.62 | 5.44 | 5.44 (ff) |

The margins with 20 pF at each setting are given below in degrees, fine 0 and then fine 15 for each coarse code.

| corner | coarse 0 | coarse 1 | coarse 2 | coarse 3 |
|---|---|---|---|---|
| tt | 82.5, 56.1 | 79.5, 64.7 | 74.4, 57.7 | 66.5, 72.7 |
| ss | 83.8, 56.5 | 81.5, 62.5 | 77.4, 54.7 | 71.0, 69.8 |
| ff | 80.4, 55.7 | 76.3, 65.8 | 69.6, 59.2 | 59.9, 73.8 |

The figures come from these runs on the extracted core and the schematic chain:

```
make seq build/seq_cells.spice layout
signoff extract signoff/tia_core.toml tia_core
signoff sim signoff/turia.toml stab noise bw tz gain_table thd --corner tt,ss,ff -j 2 --out build/att1
signoff sim signoff/tia_core.toml tia_offset --corner tt,ss,ff -j 2 --out build/att1_offset
```

The before column is the worst value of the README's results. For the two new rows it comes from the same benches on the previous core, with pm_tia_20p run at tt, ss and ff and irn_20k_20p at tt alone.

## Limits of the result

The rows hold fine 0 and 15 only. A scratch deck built from the stab bench's deck (extracted core, not kept in the project) ran the loop at fine 4, 8, 11 and 13 at every coarse setting. With 1 pF every margin is at least 62 degrees. With 20 pF, coarse 0 and 1 keep at least 50.6 degrees, but coarse 2 and 3 at fine 8 to 13 fall to 37 to 47 degrees (worst 37.0 at ff, coarse 3, fine 8), because R there again sits near 1 / (wu Cf) with only 4 pF. Holding 50 degrees at every code needs the extra Cf at every setting except coarse 2 and 3 with the top fine codes, which the section below adds.

The crossover follows the stage 2 current, because the stage 1 gain is near one and wu is gm2 / Cc. A lower stage current moves the worst R upwards, towards coarse 2 and 3 at fine 15, where the margin at ss is 54.7 degrees. The margins should be rerun if the stage currents change, for example with a regulated supply for the core.

The whole-chip, power, common-mode, trim and model benches were not rerun for this change, except pd at ff (ipd 4.99 nA, as before) and chip at ss (wake 61.3 us, settle 0.032 %, chip_high 125.6 dBohm). `signoff run signoff/tia_core.toml --only drc,lvs` passes on the new layout, and the rest of that configuration was not run.

## Fine codes between 0 and 15

The margin of a 20 pF photodiode depends only on the ratio r = (Cf + Cin) / Cf, and the worst code is the one whose R puts the lag of the feedback pair on the crossover. Every fine code therefore needs enough Cf, not only codes 0 and 15. The bench stab_codes runs the TIA loop with 20 pF at fine 1 to 14 of every coarse setting, and the own row pm_tia_20p_codes holds each margin to 50 degrees. The attempts below ran on the regulated rail with the 1/20 stage 2 (doc/notes/supply-rejection.md), extracted core and schematic chain.

| attempt | Cf | worst margin at fine 1 to 14 | where |
|---|---|---|---|
| 1 | 8 pF at coarse 0 and 1, 4 pF at coarse 2 and 3 (switched by coarse1) | 39 deg (ff) | coarse 2 and 3, fine 8 to 13 |
| 2 | 8 pF below the top four codes, 4 pF at coarse 2 and 3 with fine 14 and 15 (cf_narrow from gain_ctrl) | 45.8 deg (ff), 47.9 (tt), 49.9 (ss) | coarse 2, fine 4 to 7, and coarse 3, fine 2 to 6 |
| 3 | 12 pF below the top four codes, 4 pF at the top four | 50.9 deg (ff), 52.8 (tt), 54.8 (ss) | met |

Attempt 1 came from a scratch copy of the stab deck at fine 4, 8, 11 and 13, and attempts 2 and 3 from `signoff sim signoff/turia.toml stab stab_codes bw --corner tt,ss,ff --samples 0`. With 8 pF the ratio r is 3.6 and the lag of the pair peaks at 34 degrees, which left the loop short of 50 degrees wherever R sat on the crossover. With 12 pF r is 2.7 and the peak lag is 26 degrees. The wide Cf costs no bandwidth that a row holds, because the top four codes keep 4 pF: bw stays at least 27.3 kHz at ss (coarse 3, fine 15), and pm_tia_20p at fine 0 and 15 is at least 55.9 degrees. The switch of 2 kohm with 8 pF puts its pole near 10 MHz, above every crossover.
