* Free-running clock

* 1 MHz clock with 5 ns edges through 50 ohm
Vclk clk_source 0 pulse(0 {dvdd} 0.25u 5n 5n 495n 1u)
Rclk clk_source clk 50
