* Supply currents in power-down with the clock stopped
.param coarse_code=0 fine_code=0 dcoc_code=8
.include build/seq_cells.spice
.include build/turia_seq.spice
.include spice/sdc.spice
.include spice/afe.spice
.include spice/turia.spice
.include bench/chip_frame.spice

* 1 MHz clock with 5 ns edges through 50 ohm, twelve cycles and then held low
Vclk clk_source 0 pwl(0 0
+ 0.250u 0 0.255u {dvdd} 0.745u {dvdd} 0.750u 0
+ 1.250u 0 1.255u {dvdd} 1.745u {dvdd} 1.750u 0
+ 2.250u 0 2.255u {dvdd} 2.745u {dvdd} 2.750u 0
+ 3.250u 0 3.255u {dvdd} 3.745u {dvdd} 3.750u 0
+ 4.250u 0 4.255u {dvdd} 4.745u {dvdd} 4.750u 0
+ 5.250u 0 5.255u {dvdd} 5.745u {dvdd} 5.750u 0
+ 6.250u 0 6.255u {dvdd} 6.745u {dvdd} 6.750u 0
+ 7.250u 0 7.255u {dvdd} 7.745u {dvdd} 7.750u 0
+ 8.250u 0 8.255u {dvdd} 8.745u {dvdd} 8.750u 0
+ 9.250u 0 9.255u {dvdd} 9.745u {dvdd} 9.750u 0
+ 10.250u 0 10.255u {dvdd} 10.745u {dvdd} 10.750u 0
+ 11.250u 0 11.255u {dvdd} 11.745u {dvdd} 11.750u 0
+ )
Rclk clk_source clk 50

.include bench/coarse_static.spice

* wake until every enable is set, then drop pd_n after the clock has stopped
Vpd pd_source 0 pwl(0 0 0.5u 0 0.505u {dvdd} 13u {dvdd} 13.005u 0)
Rpd pd_source pd_n 50
Ipd iin 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 30u 0 20n
wrdata pd.dat i(vavdd) i(vdvdd) i(vvcm) v(xchip.en_sdc)
.endc
.end
