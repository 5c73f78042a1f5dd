# tia_core layout

# size the coarse sinks xla and xlb as in the schematic
set sink_w 40
set sink_l 2
set sink_nf 4

source layout/primitives.tcl

proc build {} {
    global sink_w sink_l sink_nf device

    load tia_core
    catch {cellname delete (UNNAMED)}
    snap internal

    # set the tracks of the lower row, sources and drains below it and gates above
    set y_vss -1.6
    set y_n_a -2.4
    set y_n_b -3.2
    set y_cf -4.2
    set y_gate1 15.0
    set y_en 15.8
    set y_en_n_gate 16.6
    set y_gate3 18.0

    # set the lines between the rows
    set y_fb 18.0
    set y_n2 18.8
    set y_tia 19.6
    set y_cfs 18.8

    # set the tracks of the upper row
    # The two drain tracks carry a different net in each stretch (vrep, n1, en_n, n2, tia).
    set y_p_drain_a 20.8
    set y_p_drain_b 21.6
    set y_rail_c 22.4
    set y_rail_b 23.2
    set y_rail_a 24.0
    set y_avdd 24.8
    set y_en_n 40.0
    set y_p_gate 40.8
    set y_p_n2 41.6

    set p_bottom 26.0
    set n_ring_bottom -0.7
    set p_ring_bottom 25.4

    # place the enable inverter NMOS and the input clamp
    set x -11.3
    mos xinv_n sky130_fd_pr__nfet_01v8 [expr {$x + [width 0.5 1] / 2}] 0 1 0.5 1
    set x [expr {[right xinv_n] + 0.8}]
    mos xclamp sky130_fd_pr__nfet_01v8 [expr {$x + [width 1 1] / 2}] 0 2 1 1
    set ring0_x1 -12.0
    set ring0_x2 [expr {[right xclamp] + 0.7}]
    ptap_ring $ring0_x1 $n_ring_bottom $ring0_x2 [expr {[ypad xclamp] + 0.85}]
    ring_tie $ring0_x1 $n_ring_bottom $y_vss
    sd xinv_n 0 $y_n_b
    sd xinv_n 1 $y_vss
    sd xclamp 0 $y_n_a
    sd xclamp 1 $y_vss
    gate xinv_n 0 0 $y_en
    gate xclamp 0 0 $y_en_n_gate

    # place the Cf select inverter NMOS in a ring of its own on the left
    set ring5_x2 [expr {$ring0_x1 - 1.5}]
    set ring5_x1 [expr {$ring5_x2 - 1.4 - [width 0.5 1]}]
    mos xinv_cf_n sky130_fd_pr__nfet_01v8 [expr {$ring5_x1 + 0.7 + [width 0.5 1] / 2}] 0 1 0.5 1
    ptap_ring $ring5_x1 $n_ring_bottom $ring5_x2 [expr {[ypad xinv_cf_n] + 0.85}]
    ring_tie $ring5_x1 $n_ring_bottom $y_vss
    sd xinv_cf_n 0 $y_cf
    sd xinv_cf_n 1 $y_vss
    gate xinv_cf_n 0 0 $y_gate1

    # Stage 1, its diode load and the replica share one row of two-finger units in the
    # order A B C C B A, so that the three devices have one centroid and see the same
    # gradients. A dummy unit closes each end.
    set unit_pitch [expr {[width 2 2] + 0.63}]
    set ring1_x1 [expr {$ring0_x2 + 1.5}]
    set x0 [expr {$ring1_x1 + 0.7 + [width 2 2] / 2}]
    set pattern [list dummy]
    for {set block 0} {$block < 5} {incr block} { lappend pattern xn1 xnr xnl1 xnl1 xnr xn1 }
    lappend pattern dummy
    set count [dict create]
    set units {}
    for {set u 0} {$u < [llength $pattern]} {incr u} {
        set role [lindex $pattern $u]
        dict incr count $role
        set name "${role}_[dict get $count $role]"
        mos $name sky130_fd_pr__nfet_01v8 [expr {$x0 + $u * $unit_pitch}] 0 12.8 2 2
        lappend units [list $name $role]
    }
    set first [lindex $units 0 0]
    set last [lindex $units end 0]
    set ring1_x2 [expr {[right $last] + 0.7}]
    set ring1_top [expr {[ypad $first] + 0.85}]
    tied_ptap $ring1_x1 $n_ring_bottom $ring1_x2 $ring1_top $y_vss
    dummy $first $ring1_x1
    dummy $last $ring1_x2
    foreach unit $units {
        lassign $unit name role
        switch $role {
            xn1 { sd $name {0 2} $y_n_a; sd $name 1 $y_vss; gate $name 0 1 $y_gate1 }
            xnl1 { sd $name {0 2} $y_n_a; sd $name 1 $y_vss; gate $name 0 1; diode $name }
            xnr { sd $name {0 2} $y_n_b; sd $name 1 $y_vss; gate $name 0 1; diode $name }
        }
    }
    set n1_a_x1 [cx [lindex $units 1 0] 0]

    # The two coarse sinks share one diffusion and their drains alternate along it, so the
    # fingers run A B B A A B B A and both sinks have their centroid in the middle. n1 and vrep
    # then get the same load current from the one vload line. A dummy closes each end.
    set ring2_x1 [expr {$ring1_x2 + 1.5}]
    set sink_finger [expr {$sink_w / double($sink_nf)}]
    set sink_fingers [expr {2 * $sink_nf}]
    set x [expr {$ring2_x1 + 0.7}]
    mos sink_dummy_1 sky130_fd_pr__nfet_01v8 [expr {$x + [width $sink_l 2] / 2}] 0 $sink_finger $sink_l 2
    set x [expr {[right sink_dummy_1] + 0.63}]
    mos sinks sky130_fd_pr__nfet_01v8 [expr {$x + [width $sink_l $sink_fingers] / 2}] 0 $sink_finger $sink_l $sink_fingers
    set x [expr {[right sinks] + 0.63}]
    mos sink_dummy_2 sky130_fd_pr__nfet_01v8 [expr {$x + [width $sink_l 2] / 2}] 0 $sink_finger $sink_l 2
    set ring2_x2 [expr {[right sink_dummy_2] + 0.7}]
    tied_ptap $ring2_x1 $n_ring_bottom $ring2_x2 [expr {[ypad sinks] + 0.85}] $y_vss
    dummy sink_dummy_1 $ring2_x1
    dummy sink_dummy_2 $ring2_x2
    for {set k 0} {$k <= $sink_fingers} {incr k} {
        if {$k % 2} {
            sd sinks $k $y_vss
        } elseif {$k % 4 == 0} {
            sd sinks $k $y_n_a
        } else {
            sd sinks $k $y_n_b
        }
    }
    gate sinks 0 [expr {$sink_fingers - 1}] $y_gate1 $sink_nf
    set vload_x1 [expr {[gx sinks 0] - 0.3}]
    set vload_x2 [expr {[gx sinks [expr {$sink_fingers - 1}]] + 0.3}]
    track $y_gate1 $vload_x1 $vload_x2

    # place the stage 2 and 3 NMOS and the output diode
    set ring3_x1 [expr {$ring2_x2 + 1.5}]
    set x [expr {$ring3_x1 + 0.7}]
    foreach name {xn20 xn21} {
        mos $name sky130_fd_pr__nfet_01v8 [expr {$x + [width 2 2] / 2}] 0 11.2 2 2
        set x [expr {[right $name] + 0.63}]
    }
    mos xn3 sky130_fd_pr__nfet_01v8 [expr {$x + [width 0.5 12] / 2}] 0 16 0.5 12
    set x [expr {[right xn3] + 0.7}]
    mos xnl3 sky130_fd_pr__nfet_01v8 [expr {$x + [width 0.5 4] / 2}] 0 12 0.5 4
    set ring3_x2 [expr {[right xnl3] + 0.7}]
    tied_ptap $ring3_x1 $n_ring_bottom $ring3_x2 [expr {[ypad xn3] + 0.85}] $y_vss

    # chain q20 from the outer contacts of xn20 to the middle one of xn21
    sd xn20 1 $y_vss
    sd xn20 {0 2} $y_n_a
    sd xn21 1 $y_n_a
    sd xn21 {0 2} $y_n_b
    track $y_n_a [expr {[cx xn20 0] - 0.3}] [expr {[cx xn21 1] + 0.3}]
    foreach name {xn20 xn21} { gate $name 0 1 $y_gate3 }
    sd xn3 {0 2 4 6 8 10 12} $y_n_a
    sd xn3 {1 3 5 7 9 11} $y_vss
    gate xn3 0 11 $y_gate3
    sd xnl3 {0 2 4} $y_n_a
    sd xnl3 {1 3} $y_vss
    gate xnl3 0 3
    diode xnl3

    # place the Cf switch in a ring of its own right of stage 3
    set ring4_x1 [expr {$ring3_x2 + 1.5}]
    mos xsw_cf sky130_fd_pr__nfet_01v8 [expr {$ring4_x1 + 0.7 + [width 0.5 2] / 2}] 0 4 0.5 2
    set ring4_x2 [expr {[right xsw_cf] + 0.7}]
    tied_ptap $ring4_x1 $n_ring_bottom $ring4_x2 [expr {[ypad xsw_cf] + 0.85}] $y_vss
    sd xsw_cf {0 2} $y_n_b
    sd xsw_cf 1 $y_n_a
    gate xsw_cf 0 1 $y_gate1

    set vss_x2 $ring4_x2
    track $y_vss $ring5_x1 $vss_x2

    # place the enable inverter PMOS and the headers of stage 1, its load and the replica
    set x -13.3
    mos xinv_p sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 1] / 2}] $p_bottom 1 0.5 1
    set x [expr {[right xinv_p] + 0.8}]
    foreach name {xhd1 xhdr xhdl1} {
        mos $name sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 2] / 2}] $p_bottom 5 0.5 2
        set x [expr {[right $name] + 0.8}]
    }
    set h1_x1 -14.0
    set h1_x2 [expr {[right xhdl1] + 0.7}]

    # place the Cf select inverter PMOS in an avdd well of its own on the left
    set h0_x2 [expr {$h1_x1 - 2.2}]
    set h0_x1 [expr {$h0_x2 - 1.4 - [width 0.5 1]}]
    mos xinv_cf_p sky130_fd_pr__pfet_01v8 [expr {$h0_x1 + 0.7 + [width 0.5 1] / 2}] $p_bottom 1 0.5 1
    tied_nwell $h0_x1 $p_ring_bottom $h0_x2 [expr {[ypad xinv_cf_p] + 0.85}] $y_avdd
    sd xinv_cf_p 0 $y_p_drain_b
    sd xinv_cf_p 1 $y_avdd
    gate xinv_cf_p 0 0 $y_p_n2
    tied_nwell $h1_x1 $p_ring_bottom $h1_x2 [expr {[ypad xhd1] + 0.85}] $y_avdd
    sd xinv_p 0 $y_p_drain_a
    sd xinv_p 1 $y_avdd
    gate xinv_p 0 0 $y_p_gate
    foreach {name y_rail} [list xhd1 $y_rail_c xhdr $y_rail_b xhdl1 $y_rail_a] {
        sd $name 1 $y_avdd
        sd $name {0 2} $y_rail
        gate $name 0 1 $y_en_n
    }

    # Stage 1, its load and the replica PMOS cannot share a well, because each body is its own
    # source rail. Their three wells are drawn alike, side by side and in one orientation, with
    # the replica next to stage 1 (xp1), and every well has a dummy finger at both ends.
    set well_x1 [expr {$h1_x2 + 2.2}]
    set wells {}
    foreach {name y_rail header} [list xpl1 $y_rail_a xhdl1 xpr $y_rail_b xhdr xp1 $y_rail_c xhd1] {
        set x [expr {$well_x1 + 0.7}]
        mos ${name}_dummy_1 sky130_fd_pr__pfet_01v8_lvt [expr {$x + [width 2 1] / 2}] $p_bottom 0.5 2 1
        set x [expr {[right ${name}_dummy_1] + 0.6}]
        mos $name sky130_fd_pr__pfet_01v8_lvt [expr {$x + [width 2 5] / 2}] $p_bottom 0.5 2 5
        set x [expr {[right $name] + 0.6}]
        mos ${name}_dummy_2 sky130_fd_pr__pfet_01v8_lvt [expr {$x + [width 2 1] / 2}] $p_bottom 0.5 2 1
        set well_x2 [expr {[right ${name}_dummy_2] + 0.7}]
        tied_nwell $well_x1 $p_ring_bottom $well_x2 [expr {[ypad $name] + 0.85}] $y_rail
        dummy ${name}_dummy_1 $well_x1
        dummy ${name}_dummy_2 $well_x2
        sd $name {1 3 5} $y_rail
        track $y_rail [expr {[cx $header 0] - 0.3}] [expr {$well_x2 + 0.3}]
        dict set wells $name [list $well_x1 $well_x2]
        set well_x1 [expr {$well_x2 + 2.2}]
    }
    sd xpl1 {0 2 4} $y_p_drain_b
    gate xpl1 0 4
    diode xpl1
    sd xpr {0 2 4} $y_p_drain_a
    gate xpr 0 4
    diode xpr
    sd xp1 {0 2 4} $y_p_drain_b
    gate xp1 0 4 $y_p_gate 2
    set m_x1 [lindex [dict get $wells xpl1] 0]
    set m_x2 [lindex [dict get $wells xp1] 1]
    track $y_p_drain_b [expr {[cx xpl1 0] - 0.3}] [expr {[cx xp1 4] + 0.3}]
    track $y_p_drain_a [expr {[cx xpr 0] - 0.3}] [expr {[cx xpr 4] + 0.3}]

    # place the headers of stages 2 and 3 and of the output diode
    set h2_x1 [expr {$m_x2 + 2.2}]
    set x [expr {$h2_x1 + 0.7}]
    mos xhdl3 sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 1] / 2}] $p_bottom 6 0.5 1
    set x [expr {[right xhdl3] + 0.8}]
    mos xhd3 sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 2] / 2}] $p_bottom 12 0.5 2
    set x [expr {[right xhd3] + 0.8}]
    mos xhd2 sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 1] / 2}] $p_bottom 0.42 0.5 1
    set h2_x2 [expr {[right xhd2] + 0.7}]
    tied_nwell $h2_x1 $p_ring_bottom $h2_x2 [expr {[ypad xhd3] + 0.85}] $y_avdd
    sd xhdl3 1 $y_avdd
    sd xhdl3 0 $y_rail_c
    sd xhd3 1 $y_avdd
    sd xhd3 {0 2} $y_rail_b
    sd xhd2 1 $y_avdd
    sd xhd2 0 $y_rail_a
    gate xhdl3 0 0 $y_en_n
    gate xhd3 0 1 $y_en_n
    gate xhd2 0 0 $y_en_n
    track $y_en_n [expr {[gx xhd1 0] - 0.3}] [expr {[gx xhd2 0] + 0.3}]

    # place the stage 2 PMOS as four fingers in series on one diffusion, p20 to p22 inside
    set s2_x1 [expr {$h2_x2 + 2.2}]
    mos xp2 sky130_fd_pr__pfet_01v8_lvt [expr {$s2_x1 + 0.7 + [width 2 4] / 2}] $p_bottom 0.5 2 4
    set s2_x2 [expr {[right xp2] + 0.7}]
    tied_nwell $s2_x1 $p_ring_bottom $s2_x2 [expr {[ypad xp2] + 0.85}] $y_rail_a
    sd xp2 0 $y_rail_a
    sd xp2 4 $y_p_drain_b
    gate xp2 0 3 $y_p_gate 1
    track $y_rail_a [expr {[cx xhd2 0] - 0.3}] [expr {$s2_x2 + 0.3}]

    # place the stage 3 PMOS and the output diode PMOS
    set s3_x1 [expr {$s2_x2 + 2.2}]
    mos xp3 sky130_fd_pr__pfet_01v8_lvt [expr {$s3_x1 + 0.7 + [width 2 1] / 2}] $p_bottom 6 2 1
    set s3_x2 [expr {[right xp3] + 0.7}]
    tied_nwell $s3_x1 $p_ring_bottom $s3_x2 [expr {[ypad xp3] + 0.85}] $y_rail_b
    sd xp3 0 $y_p_drain_a
    sd xp3 1 $y_rail_b
    gate xp3 0 0 $y_p_n2
    track $y_rail_b [expr {[cx xhd3 0] - 0.3}] [expr {$s3_x2 + 0.3}]

    set s4_x1 [expr {$s3_x2 + 2.2}]
    mos xpl3 sky130_fd_pr__pfet_01v8_lvt [expr {$s4_x1 + 0.7 + [width 2 1] / 2}] $p_bottom 1.5 2 1
    set s4_x2 [expr {[right xpl3] + 0.7}]
    tied_nwell $s4_x1 $p_ring_bottom $s4_x2 [expr {[ypad xpl3] + 0.85}] $y_rail_c
    sd xpl3 0 $y_p_drain_a
    sd xpl3 1 $y_rail_c
    gate xpl3 0 0
    diode xpl3
    track $y_rail_c [expr {[cx xhdl3 0] - 0.3}] [expr {$s4_x2 + 0.3}]

    set p_x2 $s4_x2

    # The string's p-well is tied to fb by its own tap ring, inside a deep n-well whose
    # n-well ring is tied to avdd. Its bodies are therefore fb, as in the schematic.
    set dnwell_x1 [expr {$p_x2 + 6.0}]
    set dnwell_y1 21.5
    set ring_x1 [expr {$dnwell_x1 + 2.0}]
    set ring_y1 [expr {$dnwell_y1 + 2.0}]
    set x [expr {$ring_x1 + 0.7}]
    foreach name {xs1 xs2 xs3 xs4} {
        mos $name sky130_fd_pr__nfet_01v8 [expr {$x + [width 1 4] / 2}] [expr {$ring_y1 + 2.5}] 8 1 4
        set x [expr {[right $name] + 0.8}]
    }
    set ring_x2 [expr {[right xs4] + 0.7}]
    set ring_y2 [expr {[ypad xs1] + 0.85}]
    set dnwell_x2 [expr {$ring_x2 + 2.0}]
    set dnwell_y2 [expr {$ring_y2 + 2.0}]
    box [um $dnwell_x1] [um $dnwell_y1] [um $dnwell_x2] [um $dnwell_y2]
    sky130::deep_nwell_draw
    ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # chain tia, s12, s23, s34 and fb on two tracks inside the ring
    set y_s1 [expr {$ring_y1 + 0.8}]
    set y_s2 [expr {$ring_y1 + 1.6}]
    set y_vg [expr {$ring_y2 + 0.9}]
    sd xs1 {0 2 4} $y_s1
    sd xs1 {1 3} $y_s2
    sd xs2 {0 2 4} $y_s2
    sd xs2 {1 3} $y_s1
    sd xs3 {0 2 4} $y_s1
    sd xs3 {1 3} $y_s2
    sd xs4 {0 2 4} $y_s2
    sd xs4 {1 3} $y_s1
    set x_tia_string [expr {$ring_x1 + 0.6}]
    track $y_s1 [expr {$x_tia_string - 0.3}] [expr {[cx xs1 4] + 0.3}]
    track $y_s2 [expr {[cx xs1 1] - 0.3}] [expr {[cx xs2 4] + 0.3}]
    track $y_s1 [expr {[cx xs2 1] - 0.3}] [expr {[cx xs3 4] + 0.3}]
    track $y_s2 [expr {[cx xs3 1] - 0.3}] [expr {[cx xs4 4] + 0.3}]
    set x_fb_string [expr {$ring_x2 + 0.8}]
    track $y_s1 [expr {[cx xs4 1] - 0.3}] [expr {$x_fb_string + 0.3}]
    ring_tie $ring_x2 $ring_y1 $y_s1
    foreach name {xs1 xs2 xs3 xs4} { gate $name 0 3 $y_vg }
    track $y_vg [expr {[gx xs1 0] - 0.3}] [expr {[gx xs4 0] + 0.3}]

    # tie the n-well ring of the deep n-well to avdd
    set x_dnwell_tap [expr {$dnwell_x1 - 0.03}]
    box [um [expr {$x_dnwell_tap - 0.085}]] [um [expr {$dnwell_y1 + 0.5}]] [um [expr {$x_dnwell_tap + 0.085}]] [um [expr {$dnwell_y2 - 0.5}]]
    sky130::mcon_draw
    vline $x_dnwell_tap $y_avdd [expr {$dnwell_y1 + 0.8}]
    via1 $x_dnwell_tap $y_avdd
    track $y_avdd [expr {$h0_x1 - 0.3}] [expr {$x_dnwell_tap + 0.3}]

    # place Cc, Cf and the switched Cf
    set cap_y1 22.0
    set x [expr {$dnwell_x2 + 3.0}]
    # The generator clamps a side to 30 um unless wmax and lmax are raised with it (Cf, Cfs).
    foreach {name w l} {xcc 28 28 xcf 63.2 31.6 xcfs 126.4 31.6} {
        box [um $x] [um $cap_y1] [um $x] [um $cap_y1]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax $w lmax $l
        select cell $name
        set bounds [box values]
        move [expr {[grid $x] - [lindex $bounds 0]}]i [expr {[grid $cap_y1] - [lindex $bounds 1]}]i
        select cell $name
        set bounds [box values]
        select clear
        dict set device $name [list [expr {[lindex $bounds 0] / 200.0}] [expr {[lindex $bounds 2] / 200.0}]]
        set x [expr {[lindex $bounds 2] / 200.0 + 3.0}]
    }
    lassign [dict get $device xcc] cc_x1 cc_x2
    lassign [dict get $device xcf] cf_x1 cf_x2
    lassign [dict get $device xcfs] cfs_x1 cfs_x2

    # take the plates down to their lines
    top_plate [expr {$cc_x1 + 6.0}] $y_n2 $cap_y1
    bottom_plate [expr {$cc_x1 + 2.0}] $y_tia $cap_y1
    top_plate [expr {$cf_x1 + 6.0}] $y_tia $cap_y1
    bottom_plate [expr {$cf_x1 + 2.0}] $y_fb $cap_y1
    set x_fb_cf [expr {$cf_x2 - 6.0}]
    bottom_plate $x_fb_cf $y_fb $cap_y1
    set x_tia_cfs [expr {$cfs_x1 + 6.0}]
    top_plate $x_tia_cfs $y_tia $cap_y1
    set x_cfs_plate [expr {$cfs_x1 + 2.0}]
    bottom_plate $x_cfs_plate $y_cfs $cap_y1

    # join en, en_n and the clamp's iin on the left
    set x_en [expr {$ring0_x1 + 0.9}]
    set x_en_n [expr {$ring0_x1 + 2.4}]
    set x_iin_clamp [expr {$ring0_x2 + 0.75}]
    track $y_en [expr {[gx xinv_n 0] - 0.3}] [expr {$x_en + 0.3}]
    track $y_en_n_gate [expr {$x_en_n - 0.3}] [expr {[gx xclamp 0] + 0.3}]
    track $y_n_b [expr {[cx xinv_n 0] - 0.3}] [expr {$x_en_n + 0.3}]
    track $y_n_a [expr {[cx xclamp 0] - 0.3}] [expr {$x_iin_clamp + 0.3}]
    track $y_p_gate [expr {$x_en + 0.3}] [expr {[gx xinv_p 0] - 0.3}]
    track $y_p_drain_a [expr {$x_en_n + 0.3}] [expr {[cx xinv_p 0] - 0.3}]
    riser $x_en $y_en $y_p_gate
    trunk $x_en_n $y_n_b $y_en_n
    foreach y [list $y_n_b $y_en_n_gate $y_p_drain_a $y_en_n] { via2 $x_en_n $y }
    track $y_en_n [expr {$x_en_n - 0.3}] [expr {[gx xhd1 0] + 0.3}]

    # join cf_narrow and cf_wide of the Cf select inverter on the left
    set x_cf_wide [expr {$h0_x1 - 1.4}]
    set x_cf_narrow [expr {$h0_x1 - 0.6}]
    track $y_gate1 [expr {$x_cf_narrow - 0.3}] [expr {[gx xinv_cf_n 0] + 0.3}]
    track $y_p_n2 [expr {$x_cf_narrow - 0.3}] [expr {[gx xinv_cf_p 0] + 0.3}]
    riser $x_cf_narrow $y_gate1 $y_p_n2
    track $y_p_drain_b [expr {$x_cf_wide - 0.3}] [expr {[cx xinv_cf_p 0] + 0.3}]
    riser $x_cf_wide $y_cf $y_p_drain_b

    # run cf_wide under the lower row to the switch gate
    set x_sw_gate [expr {$ring4_x2 + 0.8}]
    track $y_cf [expr {$x_cf_wide - 0.3}] [expr {$x_sw_gate + 0.3}]
    track $y_gate1 [expr {[gx xsw_cf 0] - 0.3}] [expr {$x_sw_gate + 0.3}]
    riser $x_sw_gate $y_cf $y_gate1

    # join the switch to fb and to the plate of the switched Cf
    set x_fb_sw [expr {$ring4_x2 + 1.6}]
    set x_cfs_sw [expr {$ring4_x2 + 2.4}]
    track $y_n_b [expr {[cx xsw_cf 0] - 0.3}] [expr {$x_fb_sw + 0.3}]
    riser $x_fb_sw $y_n_b $y_fb
    track $y_fb [expr {$x_fb_cf - 0.3}] [expr {$x_fb_sw + 0.3}]
    track $y_n_a [expr {[cx xsw_cf 1] - 0.3}] [expr {$x_cfs_sw + 0.3}]
    riser $x_cfs_sw $y_n_a $y_cfs
    track $y_cfs [expr {min($x_cfs_plate, $x_cfs_sw) - 0.3}] [expr {max($x_cfs_plate, $x_cfs_sw) + 0.3}]

    # join iin to the stage 1 gates
    set x_iin_p [expr {[gx xp1 2] + 0.8}]
    set iin_units {}
    foreach unit $units { if {[lindex $unit 1] eq "xn1"} { lappend iin_units [gx [lindex $unit 0] 0] } }
    track $y_gate1 [expr {$x_iin_clamp - 0.3}] [expr {max([lindex $iin_units end], $x_iin_p) + 0.3}]
    riser $x_iin_clamp $y_n_a $y_gate1
    track $y_p_gate [expr {[gx xp1 2] - 0.3}] [expr {$x_iin_p + 0.3}]
    riser $x_iin_p $y_gate1 $y_p_gate

    # join n1 and vrep of the two rows
    set x_n1_m [expr {[lindex [dict get $wells xpl1] 1] + 1.1}]
    set x_vrep_m [expr {[lindex [dict get $wells xpr] 1] + 1.1}]
    track $y_p_drain_b [expr {[cx xpl1 0] - 0.3}] [expr {$x_n1_m + 0.3}]
    track $y_p_drain_a [expr {[cx xpr 0] - 0.3}] [expr {$x_vrep_m + 0.3}]
    riser $x_n1_m $y_n_a $y_p_drain_b
    riser $x_vrep_m $y_n_b $y_p_drain_a

    # run n1 and vrep through the sinks to the stage 2 NMOS
    set x_n1_g3 [expr {($ring2_x2 + $ring3_x1) / 2}]
    track $y_n_a [expr {$n1_a_x1 - 0.3}] [expr {$x_n1_g3 + 0.3}]
    track $y_n_b [expr {$n1_a_x1 - 0.3}] [expr {[cx sinks [expr {2 * $sink_nf}]] + 0.3}]
    track $y_gate3 [expr {$x_n1_g3 - 0.3}] [expr {[gx xn21 0] + 0.3}]
    riser $x_n1_g3 $y_n_a $y_gate3

    # take n1 to the stage 2 PMOS gates
    set x_n1_p [expr {[gx xp2 1] + 1.0}]
    track $y_p_gate [expr {[gx xp2 1] - 0.3}] [expr {$x_n1_p + 0.3}]
    riser $x_n1_p $y_n_a $y_p_gate

    # join n2 to the stage 3 gates and Cc
    set x_n2_p [expr {$s3_x1 - 1.1}]
    track $y_p_drain_b [expr {[cx xp2 4] - 0.3}] [expr {$x_n2_p + 0.3}]
    track $y_p_n2 [expr {$x_n2_p - 0.3}] [expr {[gx xp3 0] + 0.3}]
    trunk $x_n2_p $y_n2 $y_p_n2
    foreach y [list $y_n2 $y_p_drain_b $y_p_n2] { via2 $x_n2_p $y }
    set x_n2_n [expr {[cx xn3 0] + 0.4}]
    track $y_n_b [expr {[cx xn21 0] - 0.3}] [expr {$x_n2_n + 0.3}]
    track $y_gate3 [expr {[gx xn3 0] - 0.3}] [expr {$x_n2_n + 0.3}]
    trunk $x_n2_n $y_n_b $y_n2
    foreach y [list $y_n_b $y_gate3 $y_n2] { via2 $x_n2_n $y }
    track $y_n2 [expr {$x_n2_p - 0.3}] [expr {$x_n2_n + 0.3}]

    # join tia to the output diodes, Cc, Cf and the string
    set x_tia_p [expr {$s4_x1 - 1.1}]
    track $y_p_drain_a [expr {[cx xp3 0] - 0.3}] [expr {[cx xpl3 0] + 0.3}]
    riser $x_tia_p $y_tia $y_p_drain_a
    set x_tia_n [expr {[cx xnl3 4] + 0.4}]
    track $y_n_a [expr {[cx xn3 0] - 0.3}] [expr {$x_tia_n + 0.3}]
    riser $x_tia_n $y_n_a $y_tia
    riser $x_tia_string $y_tia $y_s1
    track $y_tia [expr {$x_tia_p - 0.3}] [expr {max($x_tia_n, $x_tia_cfs) + 0.3}]

    # join fb to Cf
    riser $x_fb_string $y_fb $y_s1
    track $y_fb [expr {$x_fb_string - 0.3}] [expr {$cf_x1 + 2.3}]

    # label the ports in the schematic's order
    pin avdd metal2 [expr {$h1_x1 + 0.5}] $y_avdd
    pin vss metal2 [expr {$ring0_x1 + 0.5}] $y_vss
    pin en metal2 [expr {$x_en + 0.0}] [expr {$y_en}]
    pin iin metal2 [expr {$x_iin_clamp + 1.0}] $y_gate1
    pin tia metal2 [expr {$x_tia_n - 1.0}] $y_tia
    pin vrep metal2 [expr {$x_vrep_m - 0.6}] $y_p_drain_a
    pin vg metal2 [expr {[gx xs1 0] + 1.0}] $y_vg
    pin vload metal2 [expr {$vload_x1 + 0.5}] $y_gate1
    pin fb metal2 [expr {$x_fb_string + 1.0}] $y_fb
    pin cf_narrow metal2 [expr {$x_cf_narrow + 1.0}] $y_gate1

    return [write_layout tia_core]
}

layout_main tia_core
