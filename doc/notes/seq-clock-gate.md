# Sequencer clock in power-down

With a free-running 1 MHz clock the sequencer drew 683 nA from dvdd at ff in power-down, over a hundred times the analog power-down current, while the same gate netlist with its clock stopped drew about 5 nA. Every flop and its clock buffers switched on each edge although nothing could change while pd_n was low.

Every flop is now clocked by a sky130_fd_sc_hd__and2_1 of clk and pd_n (clock_gate, kept through synthesis). The enable is the pin itself. An enable taken from the synchroniser or from en_bias would stop the clock with sync_first cleared, so sync_first would never see an edge after pd_n rose and wake-up would deadlock. A latch-based gate cell was not used either, because its own clock inverters keep toggling (about 35 nA at ff by estimate), while the AND has no inner node that follows clk with pd_n low.

The pd bench at ff (`signoff sim signoff/turia.toml pd --corner ff`, extracted core, schematic chain) then gave 5.13 nA from dvdd and 10.11 nA for the whole chip (avdd, dvdd and vcm), against the own row chip_standby of at most 50 nA. The chip bench at tt gave the same wake-up time as before the gate, 61.25 us.

When pd_n rises while clk is high, the AND passes a rising edge at once. That edge can move the synchroniser one edge earlier, and leaves the order and counts between en_bias and ready unchanged. The sequencer testbench drives this case and pd_n pulses at several clock phases.
