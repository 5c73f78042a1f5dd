# Settle counter skips under trapezoidal integration

The synthesised sequencer, simulated on the kit's transistor-level cells, raised ready about 6 us early. The counter went from 11 to 13, 19 to 21 and so on at every count of 3 modulo 8. The kit's standard-cell netlists carry no junction areas, so inner flop nodes have almost no capacitance. With the default trapezoidal rule and a 20 ns maximum step, one inner node of a dfrtp_1 overshot to 2.8 V and flipped the latch. A run with a 0.1 ns maximum step counted correctly, so the fault is numerical.

Fix: the whole-chip testbenches set `.option method=gear cshunt=2e-15 trtol=1`. With it the sequencer matches its RTL at tt, ss and ff (ready 61.2 us after pd_n rises). Gear alone, a 1 fF shunt, or trapezoidal with trtol=1 each still failed.

The figures come from the schematic, in a sequencer testbench run outside CI at tt, ss and ff.
