* Transimpedance at the highest and lowest setting
.param coarse_code=3 fine_code=15 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the highest setting
ac dec 20 100 10k
wrdata tz_high.dat v(outp,outn)

* sweep the lowest setting
alterparam coarse_code=0
alterparam fine_code=0
reset
ac dec 20 100 10k
wrdata tz_low.dat v(outp,outn)
.endc
.end
