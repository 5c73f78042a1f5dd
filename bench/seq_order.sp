* Order of the clears at power-down
.param coarse_code=0 fine_code=0 dcoc_code=8
.include build/seq_cells.spice
.include build/turia_seq.spice
.include spice/sdc.spice
.include spice/afe.spice
.include spice/turia.spice
.include bench/chip_frame.spice
.include bench/clock.spice
.include bench/coarse_static.spice

* wake at 2 us, then drop pd_n at 64.5 us, after ready and with clk high
Vpd pd_source 0 pwl(0 0 2u 0 2.0015u {dvdd} 64.5u {dvdd} 64.5015u 0)
Rpd pd_source pd_n 50
Ipd iin 0 0

.control
set num_threads=1
save v(dvdd) v(pd_n) v(ready) v(xchip.clamp) v(xchip.en_sdc) v(xchip.en_tia) v(xchip.en_bias)
tran 20n 64.6u 0 20n

* time each edge after pd_n falls
meas tran pd_fall when v(pd_n)={dvdd / 2} fall=1 td=64u
meas tran clamp_rise when v(xchip.clamp)={dvdd / 2} rise=1 td=64u
meas tran sdc_fall when v(xchip.en_sdc)={dvdd / 2} fall=1 td=64u
meas tran tia_fall when v(xchip.en_tia)={dvdd / 2} fall=1 td=64u
meas tran bias_fall when v(xchip.en_bias)={dvdd / 2} fall=1 td=64u
meas tran ready_fall when v(ready)={dvdd / 2} fall=1 td=64u

* print each step, a negative value is an edge out of order
let clamp_ns = (clamp_rise - pd_fall) * 1e9
let sdc_after_clamp_ns = (sdc_fall - clamp_rise) * 1e9
let tia_after_sdc_ns = (tia_fall - sdc_fall) * 1e9
let bias_after_tia_ns = (bias_fall - tia_fall) * 1e9
let ready_ns = (ready_fall - pd_fall) * 1e9
print clamp_ns sdc_after_clamp_ns tia_after_sdc_ns bias_after_tia_ns ready_ns
.endc
.end
