* Short power-down pulse after ready
.param coarse_code=3 fine_code=15 dcoc_code=8
.include build/seq_cells.spice
.include build/turia_seq.spice
.include spice/sdc.spice
.include spice/afe.spice
.include spice/turia.spice
.include bench/chip_frame.spice
.include bench/clock.spice
.include bench/coarse_static.spice

* wake at 2 us, then a 400 ns pd_n pulse between two clock edges at 70.3 us
Vpd pd_source 0 pwl(0 0 2u 0 2.0015u {dvdd} 70.3u {dvdd} 70.3015u 0 70.7u 0 70.7015u {dvdd})
Rpd pd_source pd_n 50
Ipd iin 0 100n

.control
set num_threads=1
tran 20n 140u 0 20n

* print when ready fell and when it returned
meas tran first_ready when v(ready)={dvdd / 2} rise=1
meas tran ready_fall when v(ready)={dvdd / 2} fall=1
meas tran ready_return when v(ready)={dvdd / 2} rise=2
let first_ready_us = first_ready * 1e6
let ready_fall_us = ready_fall * 1e6
let after_pulse_us = (ready_return - 70.7e-6) * 1e6
print first_ready_us ready_fall_us after_pulse_us
.endc
.end
