* Active power at every coarse setting
.param coarse_code=3 fine_code=15 dcoc_code=8
.include build/seq_cells.spice
.include build/turia_seq.spice
.include spice/sdc.spice
.include spice/afe.spice
.include spice/turia.spice
.include bench/chip_frame.spice
.include bench/clock.spice

* power-down released at 2 us
Vpd pd_source 0 pwl(0 0 2u 0 2.0015u {dvdd})
Rpd pd_source pd_n 50
Ipd iin 0 0

* coarse code stepped from 3 down to 0 every 10 us from 90 us
Vcoarse0 coarse0_source 0 pwl(0 {vdd} 90u {vdd} 90.1u 0 100u 0 100.1u {vdd} 110u {vdd} 110.1u 0)
Vcoarse1 coarse1_source 0 pwl(0 {vdd} 100u {vdd} 100.1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 120u 0 20n
wrdata power.dat v(ready) i(vavdd) i(vdvdd) i(vvcm)
.endc
.end
