* Closed-loop peak of the transimpedance, every coarse setting with fine 0 and 15
* Each setting runs with the frame's 1 pF photodiode and again with 20 pF at iin.
.param coarse_code=3 fine_code=15 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

* large-area photodiode, 19 pF beside the frame's 1 pF, switched in for its own runs only
Cpd_large iin 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach coarse 0 1 2 3
  foreach fine 0 15
    alterparam coarse_code = $coarse
    alterparam fine_code = $fine
    reset
    ac dec 20 100 100meg
    set outfile = peak_c{$coarse}_f{$fine}_1p.dat
    wrdata $outfile v(outp,outn)
    alter cpd_large 19p
    ac dec 20 100 100meg
    set outfile = peak_c{$coarse}_f{$fine}_20p.dat
    wrdata $outfile v(outp,outn)
    alter cpd_large 0
  end
end
.endc
.end
