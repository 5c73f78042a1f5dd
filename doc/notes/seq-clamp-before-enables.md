# Clamp barely ahead of the enables at ss

The enables are cleared from pd_n through kit delay cells, so that clamp rises before any current is cut even with the clock stopped. With one dlygate4sd3_1 per step, en_sdc fell only 0.14 ns after clamp rose at ss. Two cells per step give 0.66 ns at ss and about 1 ns at tt, in the order clamp, en_sdc, en_tia, en_bias.

The figures come from the schematic, in a sequencer testbench run outside CI.

dlygate4sd3_1 was later replaced, because its pfet_01v8_hvt of L 0.5 um has no valid model at ss, so the 0.66 ns above rests on that invalid model. The chain is now three dlymetal6s6s_1 per step, and en_sdc falls 1.58 ns after clamp at ss and 0.71 ns at ff (doc/notes/seq-delay-cells.md).
