* Transimpedance of the whole chip at the lowest setting
.param coarse_code=0 fine_code=0 dcoc_code=8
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

* 5 uA step at 80 us
Ipd iin 0 pwl(0 0 80u 0 80.1u 5u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 100u 0 20n
wrdata chip_low.dat v(pd_n) v(ready) v(outp,outn)
.endc
.end
