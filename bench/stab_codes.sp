* TIA loop gain with 20 pF at iin at the fine codes between 0 and 15
.param coarse_code=3 fine_code=15 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin fb drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

* loop probe, load side on the + node
Vprobe_tia iin fb dc 0 ac 0
Iprobe_tia 0 iin dc 0 ac 0

* large-area photodiode, 19 pF beside the frame's 1 pF
Cpd_large iin 0 19p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach coarse 0 1 2 3
  foreach fine 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alterparam coarse_code = $coarse
    alterparam fine_code = $fine
    reset
    alter @ipd[acmag] = 0
    set tag = c{$coarse}_f{$fine}

    * inject at the TIA input
    alter @vprobe_tia[acmag] = 1
    ac dec 10 100 100meg
    set outfile = stab_tia20p_{$tag}_v.dat
    wrdata $outfile v(iin) v(fb)
    alter @vprobe_tia[acmag] = 0
    alter @iprobe_tia[acmag] = 1
    ac dec 10 100 100meg
    set outfile = stab_tia20p_{$tag}_i.dat
    wrdata $outfile i(vprobe_tia)
    alter @iprobe_tia[acmag] = 0
  end
end
.endc
.end
