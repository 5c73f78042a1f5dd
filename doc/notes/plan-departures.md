# Departures from the architecture

The first cut keeps the block structure of the turia architecture document and every row of the specification, but several values differ from that document (sections Blocks, Gain and Stability). Each is listed with its reason.

| item | architecture | first cut | reason |
|---|---|---|---|
| bootstrap factor beta | about 0.6 | 0.43 | 0.6 over-bootstraps the weak-inversion string, see gate-driver.md |
| Cf | about 1 pF | 4 pF at coarse 2 and 3 with fine 14 and 15, 12 pF at every other code | TIA margin at ss, and with a 20 pF photodiode at every code, see tia-compensation.md and tia-20p.md |
| supply of tia_core and gain_ctrl | avdd | a rail held at 12/7 of vcm by the regulator | rejection of avdd ripple, dark and lit, see supply-rejection.md |
| stage 2 | not sized | 1/20 copy of stage 1, fingers in series | settling on the regulated rail at ss, see supply-rejection.md |
| stage-1 output load | none | diode-connected copy of stage 1 | holds the stage-1 gain near one, so that 1.6 pF of Cc sets the crossover |
| trip reference vtrip0 | quarter-size copy of stage 1 | one-fifth copy | made of the stage-1 fingers exactly |
| coarse loads | two banks of four loads mirrored from ibias | one sink on stage 1 and its twin on the replica, both driven by a servo that sets vtrip0 - vrep | fixed loads gave a coarse span of 2.6 dB (ff) to 12.8 dB (ss) at fine 15, see the note Coarse gain servo |
| tia_core current | about 300 uA | about 135 uA | the diode-loaded stage 1 and the 0.5 uA stage 2 need less |
| converter R1 = R2 | about 100 kohm | 200 kohm | follower gain under the converter load, see dcoc-follower-gain.md |
| fine step | 1.5 to 3.5 dB | 2.3 to 4.1 dB over the corners and coarse settings | see below |

The fine steps are larger than intended because 16 codes must span 40 to 55 dB. At fine 0 the string is in strong inversion, where even the 75 to 105 mV shift of coarse 0 changes R by only about 2 dB. No row of the specification binds the fine step, and the project's own row holds the smallest step to at least 1 dB. Every step is monotonic at tt, ss and ff.

Above about 150 nA at the highest setting the TIA output compresses. The output diode load starts to conduct, and the bootstrapped string becomes expansive above about 100 mV of drop. The 100 nA point of the wake-up and settling rows lies within 11% of I R at the three corners, and `make review-iin` prints the whole sweep.

The ladder current is a fixed mirror of the bias current and does not follow 1 / R_poly yet. R at the lowest setting spreads from about 1.2 to 2.3 kohm over the corners and crossings run so far, inside the 5 kohm that the tz_low row allows.

The block figures in this note come from the schematic, in block testbenches run outside CI with ideal bias sources at tt, ss and ff.
