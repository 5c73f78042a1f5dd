* Free-running clock

* 1 MHz clock with 1.5 ns edges through 50 ohm
* The kit's cells are characterised for edges up to 1.5 ns, and the sequencer's
* flow times clk and pd_n with 1 ns from 20 to 80 percent, which these edges give.
Vclk clk_source 0 pulse(0 {dvdd} 0.25u 1.5n 1.5n 498.5n 1u)
Rclk clk_source clk 50
