# Records on the model

These records are too long for CI, so they run on the real-number model (doc/notes/model.md) from make targets. Every record uses model/turia_tt.params as `make model-params` wrote it at commit 5712627 (tt, extracted tia_core, other blocks from their schematics), fixed seeds and fixed counts. Each target writes its tables to build/model-records and prints its figures.

| target | what it runs |
|---|---|
| `make model-linearity` | model/linearity_tb.sv, 400 input steps from zero to full scale, 50 us of settling at each |
| `make model-noise` | model/noise_tb.sv, 262144 samples of outp - outn at 1 us with no input, seed 1 |
| `make model-trim` | the trim bench with 10 mismatch samples at tt, then model/trim_tb.sv over 1000 offsets drawn from their spread with seed 1 |
| `make model-records` | all three |

## Linearity

The input is swept at the highest setting (coarse 3, fine 15) to 2 uA and at the lowest (coarse 0, fine 0) to 1 mA, noise off. The line is fitted over the first tenth of the sweep.

| setting | output leaves 1% of its line | output there | clip |
|---|---|---|---|
| highest | 805.0 nA | 1.331 V | 1.331 V |
| lowest | 577.5 uA | 1.331 V | 1.331 V |

The model's string is linear, so its output leaves the line only at the converter's clip. The transistors leave it much earlier at the highest setting: 100 nA gives 15% more than the small-signal line in the model bench's wake-up deck. This record therefore shows the model's clip, not the chain's linearity.

## Noise

The output spectrum is taken by Welch's method with Hann windows of 16384 samples and half overlap, divided by the model's own transimpedance with its two poles, and compared with noise_a_rthz (0.198 pA/rtHz, the TIA's .noise at 1 kHz). The last column gives the TIA's .noise over the same band from the same make model-params run, as rms of the density.

| band | model, input-referred | against the sized density | TIA .noise |
|---|---|---|---|
| 100 Hz to 1 kHz | 0.202 pA/rtHz | 1.020 | 0.254 pA/rtHz |
| 1 to 10 kHz | 0.196 pA/rtHz | 0.992 | 0.156 pA/rtHz |
| 10 to 20 kHz | 0.200 pA/rtHz | 1.011 | 0.146 pA/rtHz |

The model's noise holds its sized density within 2% in every band. Against the transistors it is low by about a fifth below 1 kHz, where flicker noise rises, and high by about a quarter above it.

## DCOC trim

The trim bench's 10 mismatch samples at tt gave signed offsets at DCOC code 8 with a mean of 0.91 mV and a sigma of 3.52 mV (offset_raw 0.27 to 6.19 mV, offset_trim 0.27 to 3.28 mV in the same run). 1000 offsets were drawn from that normal spread. Each replaced the model's offset at code 8, the model stepped through all 16 codes, and the code with the smallest output was kept.

| figure | value |
|---|---|
| raw offset | 0.00 to 14.13 mV |
| best codes | 6 to 10 |
| residual, median | 1.72 mV |
| residual, 99th percentile | 3.33 mV |
| residual, largest | 3.39 mV |
| within the stretch row's 5 mV | 1000 of 1000 |

The residual is bounded by half of the model's DCOC step (6.78 mV). On the transistors the step near code 8 is uneven (about 8.1 mV below and 6.0 mV above), so a residual of up to about 4 mV can occur there.

## Failures

| record | failure | cause | fix |
|---|---|---|---|
| trim | The first `make model-trim` stopped with "trim_tb.vvp: No such file or directory" after the trim bench had run. | The script gave Icarus a relative output path and ran it from the output folder, so the path was taken twice. | The output folder is made absolute first. |
