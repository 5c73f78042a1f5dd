* Loop gain of the TIA, the gain-control loops and the converter op-amps
* Ten points a decade place every margin within 0.12 degrees of a sweep at twenty.
.param coarse_code=3 fine_code=15 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin fb drv_in drv_fb servo_in servo_fb trip_in trip_fb reg_in reg_fb ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_a outn_a outp_i outn_i outp outn afe

* loop probes, load side on the + node
Vprobe_tia iin fb dc 0 ac 0
Iprobe_tia 0 iin dc 0 ac 0
Vprobe_drv drv_in drv_fb dc 0 ac 0
Iprobe_drv 0 drv_in dc 0 ac 0
Vprobe_servo servo_in servo_fb dc 0 ac 0
Iprobe_servo 0 servo_in dc 0 ac 0
Vprobe_trip trip_in trip_fb dc 0 ac 0
Iprobe_trip 0 trip_in dc 0 ac 0
Vprobe_reg reg_in reg_fb dc 0 ac 0
Iprobe_reg 0 reg_in dc 0 ac 0
Vprobe_p outp_i outp_a dc 0 ac 0
Iprobe_p 0 outp_i dc 0 ac 0
Vprobe_n outn_i outn_a dc 0 ac 0
Iprobe_n 0 outn_i dc 0 ac 0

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

    * silence the photodiode source, the probes excite each loop
    alter @ipd[acmag] = 0
    set tag = c{$coarse}_f{$fine}

    * inject at the TIA input
    alter @vprobe_tia[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_tia_{$tag}_v.dat
    wrdata $outfile v(iin) v(fb)
    alter @vprobe_tia[acmag] = 0
    alter @iprobe_tia[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_tia_{$tag}_i.dat
    wrdata $outfile i(vprobe_tia)
    alter @iprobe_tia[acmag] = 0

    * repeat at the TIA input with 20 pF at iin
    alter cpd_large 19p
    alter @vprobe_tia[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_tia20p_{$tag}_v.dat
    wrdata $outfile v(iin) v(fb)
    alter @vprobe_tia[acmag] = 0
    alter @iprobe_tia[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_tia20p_{$tag}_i.dat
    wrdata $outfile i(vprobe_tia)
    alter @iprobe_tia[acmag] = 0
    alter cpd_large 0

    * inject at the gate-driver input
    alter @vprobe_drv[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_drv_{$tag}_v.dat
    wrdata $outfile v(drv_in) v(drv_fb)
    alter @vprobe_drv[acmag] = 0
    alter @iprobe_drv[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_drv_{$tag}_i.dat
    wrdata $outfile i(vprobe_drv)
    alter @iprobe_drv[acmag] = 0

    * inject at the load gates of the coarse servo
    alter @vprobe_servo[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_servo_{$tag}_v.dat
    wrdata $outfile v(servo_in) v(servo_fb)
    alter @vprobe_servo[acmag] = 0
    alter @iprobe_servo[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_servo_{$tag}_i.dat
    wrdata $outfile i(vprobe_servo)
    alter @iprobe_servo[acmag] = 0

    * inject at the vtrip0 buffer input
    alter @vprobe_trip[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_trip_{$tag}_v.dat
    wrdata $outfile v(trip_in) v(trip_fb)
    alter @vprobe_trip[acmag] = 0
    alter @iprobe_trip[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_trip_{$tag}_i.dat
    wrdata $outfile i(vprobe_trip)
    alter @iprobe_trip[acmag] = 0

    * inject at the regulator's divider tap
    alter @vprobe_reg[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_reg_{$tag}_v.dat
    wrdata $outfile v(reg_in) v(reg_fb)
    alter @vprobe_reg[acmag] = 0
    alter @iprobe_reg[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_reg_{$tag}_i.dat
    wrdata $outfile i(vprobe_reg)
    alter @iprobe_reg[acmag] = 0

    * inject at the positive op-amp output
    alter @vprobe_p[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_opp_{$tag}_v.dat
    wrdata $outfile v(outp_i) v(outp_a)
    alter @vprobe_p[acmag] = 0
    alter @iprobe_p[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_opp_{$tag}_i.dat
    wrdata $outfile i(vprobe_p)
    alter @iprobe_p[acmag] = 0

    * inject at the negative op-amp output
    alter @vprobe_n[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_opn_{$tag}_v.dat
    wrdata $outfile v(outn_i) v(outn_a)
    alter @vprobe_n[acmag] = 0
    alter @iprobe_n[acmag] = 1
    ac dec 10 10 1g
    set outfile = stab_opn_{$tag}_i.dat
    wrdata $outfile i(vprobe_n)
    alter @iprobe_n[acmag] = 0
  end
end
.endc
.end
