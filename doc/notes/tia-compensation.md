# TIA compensation and noise

With the Miller capacitor across stage 3 alone, the crossover was set by the stage-1 gain times the stage-2 transconductance over Cc, and about 300 pF would have been needed. A diode load on the stage-1 output now holds the stage-1 gain near one, and stage 2 runs at 0.5 uA, so Cc is 1.6 pF.

That change referred the stage-2 NMOS flicker noise straight to the input, and the noise at 1 kHz rose to 0.44 pA/rtHz. Stage 2 was then made of four 22.4/2 devices in series over eight stage-1 PMOS fingers in series, which gave 0.13 pA/rtHz for the TIA alone. On the regulated rail it is half as long in each stack, a 1/20 copy of stage 1 (the note Supply rejection). The same construction keeps the stage-2 trip point on that of stage 1. With different channel lengths, iin - vrep was 27 mV at ss and coarse 0, and it is now under 3 mV at every corner.

The TIA margin was 53 degrees at ss, coarse 0 and 1, fine 15, because the pole of R (Cin + Cf) sat close to the crossover. Cf went from 1 to 2 pF, which gives 62 degrees at ss.

With 20 pF at iin the same pole fell to 32 to 35 degrees at coarse 0 and 1, fine 15. Cf is now 4 pF, and a switch adds another 8 pF at every code but the top four (the note TIA compensation for photodiodes of 1 to 20 pF).

The figures come from the schematic, in TIA testbenches run outside CI with ideal bias sources.
