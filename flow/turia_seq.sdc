# turia_seq timing constraints

current_design turia_seq

# Clock
create_clock -name clk -period 1000 [get_ports clk]

# Input edges
# The kit's cells are characterised for edges up to 1.5 ns, so clk and pd_n
# are timed with 1 ns edges (20 to 80 percent), as the benches drive them.
set_input_transition 1.0 [all_inputs]

# Power-down pin
# pd_n has no fixed phase to clk. It opens the clock gate, clears the flops
# directly and through the delay chain, and is retimed by the two-flop
# synchroniser, so no path from it is timed.
set_input_delay 0 -clock clk [get_ports pd_n]
set_false_path -from [get_ports pd_n]

# Outputs into the analog blocks
# The loads are the switch gates that each enable drives, 8.5 fF/um2 over the
# drawn gate area with 20 percent for overlap, plus the 10 fF wire estimate of
# the chip netlist. ready leaves the front end and gets one gate and its wire.
set_output_delay 0 -clock clk [all_outputs]
set_load 0.050 [get_ports en_bias]
set_load 0.035 [get_ports en_tia]
set_load 0.085 [get_ports en_sdc]
set_load 0.025 [get_ports clamp]
set_load 0.020 [get_ports ready]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
