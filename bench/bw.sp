* Bandwidth at every coarse setting with fine 0 and 15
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

* sweep each setting
foreach coarse 0 1 2 3
  foreach fine 0 15
    alterparam coarse_code = $coarse
    alterparam fine_code = $fine
    reset
    ac dec 20 100 100meg
    set outfile = bw_c{$coarse}_f{$fine}.dat
    wrdata $outfile v(outp,outn)
  end
end
.endc
.end
