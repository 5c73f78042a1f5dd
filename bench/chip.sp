* Wake-up and transimpedance of the whole chip at the highest setting
.param coarse_code=3 fine_code=15 dcoc_code=8
.include build/seq_cells.spice
.include build/turia_seq.spice
.include spice/sdc.spice
.include spice/afe.spice
.include spice/turia.spice
.include bench/chip_frame.spice
.include bench/clock.spice
.include bench/coarse_static.spice

* power-down released at 5 us
Vpd pd_source 0 pwl(0 0 5u 0 5.0015u {dvdd})
Rpd pd_source pd_n 50

* 100 nA from the start, then a step to 50 nA at 100 us
Ipd iin 0 pwl(0 100n 100u 100n 100.1u 50n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 130u 0 20n
wrdata chip.dat v(pd_n) v(ready) v(outp,outn)
.endc
.end
