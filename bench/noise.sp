* Input-referred noise at the highest setting
.param coarse_code=3 fine_code=15 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

* large-area photodiode, 19 pF beside the frame's 1 pF, switched in for the second run only
Cpd_large iin 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* refer the output noise to the photodiode current
op
noise v(outp,outn) Ipd dec 20 10 100k
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

* repeat with 20 pF at iin
alter cpd_large 19p
noise v(outp,outn) Ipd dec 20 10 100k
setplot previous
wrdata noise_20p.dat inoise_spectrum onoise_spectrum
.endc
.end
