# DCOC step and range

The reference follower of dcoc is biased by a base source and a 4-bit binary DAC, both mirrored from the 5 uA sink of the bias block in units of W 2 um, L 4 um (0.625 uA). The DAC's LSB is 9/8 of a unit, so a code moves the reference current by 0.703 uA and the differential output by 2.3 to 3.1 mV. Code 8 turns on the base and bit 3, which are 55 and 9 units of the same fingers. Together they give the 64 units and 40 uA of the signal follower, with header widths that hold the same drop. The operating point at code 8 is therefore unchanged. The header of bit 0 is the one exception (see below).

| source | units | current |
|---|---|---|
| base | 55 | 34.375 uA |
| bit 0 | 1.125 | 0.703 uA |
| bit 1 | 2.25 | 1.406 uA |
| bit 2 | 4.5 | 2.813 uA |
| bit 3 | 9 | 5.625 uA |
| code 0 to 15 | | 34.375 to 44.92 uA |

A higher code raises the reference current and Vsg of the reference follower, which lowers outp - outn.

## Choice of the LSB

The step is the LSB over the follower's gm, and gm falls at lower current and higher temperature. The largest step is therefore the one from code 0 to code 1 at ff. The systematic offset at code 8 is largest at ff and coarse 0 (-13.6 mV), and it is negative at every corner at coarse 0, so the eight codes below code 8 must move the output by 13.6 mV plus the 8.4 mV that mismatch needs. The LSB was picked from the dcoc_range sweep of the previous DAC (LSB 1.875 uA, base 25 uA) at tt, ss and ff, with the output interpolated over the reference current. This is an estimate, not a simulation of each candidate.

| LSB | largest step at ff (estimate) | reach at ff, coarse 0 (estimate) |
|---|---|---|
| 0.625 uA (1 unit) | 2.71 mV | 7.0 mV |
| 0.703 uA (9/8 unit) | 3.05 mV | 9.7 mV |
| 0.750 uA | 3.33 mV | 11.3 mV |
| 0.781 uA (5/4 unit) | 3.52 mV | 12.5 mV |
| 0.9375 uA (half the old LSB) | 4.26 mV | 18.1 mV |

Halving the old LSB would still give steps above 3.5 mV at ff, and a whole unit would not reach far enough at ff and coarse 0. An LSB of 9/8 unit keeps bit 3 at a whole number of units, so that code 8 still matches the signal follower finger for finger. Bits 0 to 2 use fingers of W 2.25 um. Together they carry slightly less than 7 LSB, so the step from code 7 to code 8 is the largest one at ss (2.55 mV against a mean of 2.22 mV for the other steps), about 0.15 LSB of differential nonlinearity.

## The range bench

The dcoc_range bench runs an operating point of the whole analog chain at each of the 16 codes at each coarse setting, at fine 15, with no input and no mismatch. post.py writes every code's output to dcoc_range.csv in the run folder and prints, for each coarse setting, the largest step between adjacent codes (dcoc_step_mv) and the smaller distance from zero to the outputs of codes 0 and 15 (dcoc_reach_mv), negative when both lie on the same side of zero.

Fine 15 is enough because with no input the string carries no current, so tia sits at iin at every fine code and the fine code does not move the offset. A run at ff with fine 0 (`signoff sim signoff/turia.toml dcoc_range --corner ff -j 1 --at fine_code=0`, on the W 0.56 um bit 0 header of the failure below) gave the same outputs as fine 15 within 0.01 mV.

| row | limit | corners |
|---|---|---|
| dcoc_step | at most 3.5 mV | tt, ss, ff |
| dcoc_reach | at least 8.4 mV, four times the 2.1 mV sigma of the raw offset over 50 mismatch samples (design review of the plan, case 14) | tt, ss, ff |

## Results

The figures below come from the extracted core with every other block as a schematic. Each corner was run with `signoff sim signoff/turia.toml dcoc_range --corner CORNER -j 1`.

| corner | coarse | output at code 8 | largest step | smallest step | reach |
|---|---|---|---|---|---|
| tt | 0 | -8.48 mV | 2.77 mV | 2.28 mV | 12.82 mV |
| tt | 1 | -4.78 mV | 2.77 mV | 2.29 mV | 16.57 mV |
| tt | 2 | -2.25 mV | 2.78 mV | 2.29 mV | 18.95 mV |
| tt | 3 | -0.76 mV | 2.79 mV | 2.29 mV | 17.50 mV |
| ss | 0 | -3.11 mV | 2.55 mV | 1.98 mV | 15.92 mV |
| ss | 1 | -0.82 mV | 2.55 mV | 1.98 mV | 15.50 mV |
| ss | 2 | 0.53 mV | 2.55 mV | 1.98 mV | 14.18 mV |
| ss | 3 | 1.08 mV | 2.56 mV | 1.99 mV | 13.66 mV |
| ff | 0 | -13.61 mV | 3.07 mV | 2.56 mV | 9.76 mV |
| ff | 1 | -7.94 mV | 3.09 mV | 2.56 mV | 15.51 mV |
| ff | 2 | -4.14 mV | 3.10 mV | 2.57 mV | 19.38 mV |
| ff | 3 | -1.89 mV | 3.10 mV | 2.58 mV | 20.49 mV |

Every code's output in mV, from dcoc_range.csv of the same runs:

| corner | coarse | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 12.82 | 10.05 | 7.31 | 4.63 | 1.98 | -0.63 | -3.22 | -5.74 | -8.48 | -10.94 | -13.39 | -15.79 | -18.16 | -20.50 | -22.82 | -25.10 |
| tt | 1 | 16.57 | 13.80 | 11.05 | 8.36 | 5.70 | 3.09 | 0.50 | -2.04 | -4.78 | -7.25 | -9.70 | -12.10 | -14.48 | -16.82 | -19.15 | -21.44 |
| tt | 2 | 19.16 | 16.38 | 13.62 | 10.93 | 8.26 | 5.65 | 3.05 | 0.50 | -2.25 | -4.72 | -7.18 | -9.59 | -11.97 | -14.32 | -16.66 | -18.95 |
| tt | 3 | 20.71 | 17.92 | 15.15 | 12.45 | 9.78 | 7.15 | 4.54 | 1.99 | -0.76 | -3.24 | -5.71 | -8.12 | -10.51 | -12.86 | -15.21 | -17.50 |
| ss | 0 | 15.92 | 13.50 | 11.02 | 8.68 | 6.24 | 3.97 | 1.64 | -0.56 | -3.11 | -5.24 | -7.44 | -9.52 | -11.69 | -13.71 | -15.79 | -17.77 |
| ss | 1 | 18.25 | 15.83 | 13.34 | 11.00 | 8.55 | 6.27 | 3.94 | 1.73 | -0.82 | -2.96 | -5.15 | -7.24 | -9.41 | -11.44 | -13.52 | -15.50 |
| ss | 2 | 19.64 | 17.21 | 14.72 | 12.36 | 9.91 | 7.63 | 5.29 | 3.08 | 0.53 | -1.62 | -3.82 | -5.91 | -8.09 | -10.12 | -12.20 | -14.18 |
| ss | 3 | 20.23 | 17.79 | 15.30 | 12.94 | 10.48 | 8.20 | 5.86 | 3.64 | 1.08 | -1.07 | -3.28 | -5.37 | -7.55 | -9.58 | -11.67 | -13.66 |
| ff | 0 | 9.76 | 6.69 | 3.70 | 0.72 | -2.12 | -5.03 | -7.86 | -10.69 | -13.61 | -16.37 | -19.05 | -21.74 | -24.31 | -26.93 | -29.49 | -32.06 |
| ff | 1 | 15.51 | 12.42 | 9.43 | 6.43 | 3.58 | 0.67 | -2.17 | -5.01 | -7.94 | -10.70 | -13.39 | -16.09 | -18.66 | -21.30 | -23.86 | -26.44 |
| ff | 2 | 19.38 | 16.28 | 13.28 | 10.27 | 7.41 | 4.49 | 1.64 | -1.20 | -4.14 | -6.91 | -9.61 | -12.32 | -14.89 | -17.53 | -20.11 | -22.69 |
| ff | 3 | 21.70 | 18.60 | 15.58 | 12.56 | 9.69 | 6.76 | 3.91 | 1.05 | -1.89 | -4.67 | -7.38 | -10.09 | -12.68 | -15.33 | -17.91 | -20.49 |

The same bench on the previous DAC gave steps of 9.43 to 9.54 mV (tt), 8.56 to 8.65 mV (ss) and 10.16 to 10.30 mV (ff), and reaches of 36 to 56 mV. The outputs at code 8 moved by at most 0.05 mV.

## Trim under mismatch

`signoff sim signoff/turia.toml trim --corner tt --samples 10 -j 2` (coarse 3, fine 15, extracted core, schematic chain) gave offset_trim 0.27 to 1.24 mV, against 3.28 mV worst with the previous DAC in the sign-off run of commit e175c60. offset_raw is 0.29 to 6.18 mV, as before.

| sample | output at code 8 | best code | output at the best code |
|---|---|---|---|
| 1 | 1.26 mV | 9 | -1.23 mV |
| 2 | 6.18 mV | 10 | 1.23 mV |
| 3 | -3.61 mV | 7 | -0.90 mV |
| 4 | -0.94 mV | 8 | -0.94 mV |
| 5 | -5.03 mV | 6 | 0.27 mV |
| 6 | 4.05 mV | 10 | -0.85 mV |
| 7 | 3.46 mV | 9 | 0.93 mV |
| 8 | 0.41 mV | 8 | 0.41 mV |
| 9 | 0.29 mV | 8 | 0.29 mV |
| 10 | 3.34 mV | 9 | 0.86 mV |

## Other rows

These benches were run once on this DAC, before the change of the bit 0 header below, which is off at code 8, extracted core and schematic chain, and every row was met. Where the datasheet of the sign-off run of commit e175c60 gives a figure for the same corner, the figure below agrees with it to the printed digits.

| command | figures |
|---|---|
| `signoff sim signoff/turia.toml cm --corner tt -j 1` | cm 2.454 to 2.538 mV, cm_mismatch 1.494 to 3.411 mV |
| `signoff sim signoff/turia.toml tz noise stab --corner tt -j 2` | tz_high 124.5 dBohm, tz_low 67.26 dBohm, irn_1k 0.2545 pA/rtHz, irn_20k 0.1843 pA/rtHz, pm_tia at least 60.78 deg, pm_amp at least 68.46 deg |
| `signoff sim signoff/turia.toml cm tz --corner ss -j 2` | tz_high 125.9 dBohm, tz_low 66.26 dBohm, cm 2.342 to 2.468 mV, cm_mismatch at most 3.448 mV |
| `signoff sim signoff/turia.toml cm tz --corner ff -j 2` | tz_high 124.0 dBohm, tz_low 69.22 dBohm, cm 3.108 to 3.214 mV, cm_mismatch at most 4.049 mV |

`make model-params` was rerun on the final DAC, so model/turia_tt.params now carries a DCOC step of -2.56 mV per code (fit over codes 5 to 11), against -6.78 mV before. Its model row at tt was met at 0.105 dB, and `make seq-bench` on the new parameters ended with failures = 0.

The thd, bw, power, pd and whole-chip benches were not run on this DAC, and neither were the model bench at ss and ff or the trim records on the model. dcoc_range was not run at the crossing corners.

## On the regulated rail

The tables above were made before tia_core and gain_ctrl moved to the regulated rail (doc/notes/supply-rejection.md), which shrank the systematic offset at code 8 to at most 5.5 mV. The range was run again on commit 828981f with `signoff sim signoff/turia.toml dcoc_range --corner tt,ss,ff --samples 0` (extracted core, schematic chain), and the trim with `signoff sim signoff/turia.toml trim --corner tt --samples 10 -j 4`.

| corner | output at code 8, coarse 0 to 3 | largest step | smallest reach |
|---|---|---|---|
| tt | -5.49, -2.26, -0.23, 0.75 mV | 2.78 mV | 15.73 mV |
| ss | -5.02, -1.93, 0.09, 1.04 mV | 2.55 mV | 13.67 mV |
| ff | -4.95, -1.34, 0.63, 1.39 mV | 3.09 mV | 17.14 mV |

Under mismatch offset_trim is 0.07 to 0.85 mV and offset_raw 0.44 to 5.70 mV over the same 10 samples.

## Failures met

| failure | cause | fix |
|---|---|---|
| With a bit 0 header of W 0.56 um, the exact 1.125 units, plain ngspice (without the sign-off's model-check override) warned "Pscbe2 is not positive" for that header at ss. | pfet_01v8 of W 0.55 to 1 um at L 0.5 um takes a kit bin whose ss parameters fail BSIM4's check. | The header is W 0.5 um, in the bin of the W 0.42 logic devices, and plain ngspice at ss and ff now runs the range deck without a warning. The header's drop is about 12% above the others', which moved the step from code 0 to code 1 by about 1%. The tables above come from the W 0.5 um header. |
