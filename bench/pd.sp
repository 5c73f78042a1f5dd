* Supply currents in power-down
.param coarse_code=0 fine_code=0 dcoc_code=8
.include build/seq_cells.spice
.include build/turia_seq.spice
.include spice/sdc.spice
.include spice/afe.spice
.include spice/turia.spice
.include bench/chip_frame.spice
.include bench/clock.spice
.include bench/coarse_static.spice

* power-down held for 30 us with the clock running
Vpd pd_source 0 0
Rpd pd_source pd_n 50
Ipd iin 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 30u 0 50n
wrdata pd.dat i(vavdd) i(vdvdd) i(vvcm)
.endc
.end
