# ibias pin out of compliance at ss

The series switch that opens the ibias pin in power-down was first W 2, L 1. With the body effect it had about 0.15 V of overdrive at ss, -20 C and 1.7 V, the pin sat at 1.56 V, the source left compliance and the mirror outputs fell to 4.07 uA. The switch is now W 6, L 0.5, which puts the pin at 0.80 V at ss and still leaks only 0.12 nA in power-down at ff.

The figures come from the schematic, in a bias testbench run outside CI at tt, ss and ff.
