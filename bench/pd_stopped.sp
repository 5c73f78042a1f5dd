* Supply currents in power-down with the clock stopped
.param coarse_code=0 fine_code=0 dcoc_code=8
.include build/seq_cells.spice
.include build/turia_seq.spice
.include spice/sdc.spice
.include spice/afe.spice
.include spice/turia.spice
.include bench/chip_frame.spice

* 1 MHz clock with 1.5 ns edges through 50 ohm, twelve cycles and then held low
Vclk clk_source 0 pwl(0 0
+ 0.250u 0 0.2515u {dvdd} 0.7485u {dvdd} 0.750u 0
+ 1.250u 0 1.2515u {dvdd} 1.7485u {dvdd} 1.750u 0
+ 2.250u 0 2.2515u {dvdd} 2.7485u {dvdd} 2.750u 0
+ 3.250u 0 3.2515u {dvdd} 3.7485u {dvdd} 3.750u 0
+ 4.250u 0 4.2515u {dvdd} 4.7485u {dvdd} 4.750u 0
+ 5.250u 0 5.2515u {dvdd} 5.7485u {dvdd} 5.750u 0
+ 6.250u 0 6.2515u {dvdd} 6.7485u {dvdd} 6.750u 0
+ 7.250u 0 7.2515u {dvdd} 7.7485u {dvdd} 7.750u 0
+ 8.250u 0 8.2515u {dvdd} 8.7485u {dvdd} 8.750u 0
+ 9.250u 0 9.2515u {dvdd} 9.7485u {dvdd} 9.750u 0
+ 10.250u 0 10.2515u {dvdd} 10.7485u {dvdd} 10.750u 0
+ 11.250u 0 11.2515u {dvdd} 11.7485u {dvdd} 11.750u 0
+ )
Rclk clk_source clk 50

.include bench/coarse_static.spice

* wake until every enable is set, then drop pd_n after the clock has stopped
Vpd pd_source 0 pwl(0 0 0.5u 0 0.5015u {dvdd} 13u {dvdd} 13.0015u 0)
Rpd pd_source pd_n 50
Ipd iin 0 0

* hold power-down for 32 us
* sig_ls and ref_ls return to vcm only through the converter's dividers, and ref_ls follows
* the replica node while it discharges, so vcm still supplies tens of nA 10 us after pd_n
* falls. The post takes 40 to 45 us and fails unless 35 to 40 us agrees with it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 45u 0 20n
wrdata pd.dat i(vavdd) i(vdvdd) i(vvcm) v(xchip.en_sdc)
.endc
.end
