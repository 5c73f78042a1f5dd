# bias layout

source layout/primitives.tcl

# size the mirror units, two single-finger units for each device
set mirror_l 4
set n_unit_w 2
set p_unit_w 4

# set the unit order of each mirror row and the nets of each device
set n_pattern {xsink_gc xsink_dcoc xsink_feed xdiode_a xdiode_b xdiode_b xdiode_a xsink_feed xsink_dcoc xsink_gc}
set n_drain {xsink_gc ibn_gc xsink_dcoc ibn_dcoc xsink_feed pdiode_lower xdiode_a ndiode xdiode_b ndiode}
set p_pattern {xsource_gc xsource_opp xsource_opn xsource_reg xpdiode xpdiode xsource_reg xsource_opn xsource_opp xsource_gc}
set p_ends {
    xpdiode {psrc_diode pdiode}
    xsource_gc {psrc_gc ibp_gc}
    xsource_opp {psrc_opp ibp_opp}
    xsource_opn {psrc_opn ibp_opn}
    xsource_reg {psrc_reg ibp_reg}
}

# set the track levels, each row's sources and drains below it and its gates above
set tracks {
    vss -1.6 ndiode -2.4 ibias -3.2 en_n_lower -4.0 ibn_gc -4.8 ibn_dcoc -5.6 pdiode_lower -6.4
    ndiode_gate 5.0 en_lower 5.8 en_n_gate_lower 6.6
    en_n_upper 7.6 avdd 8.4 psrc_diode 9.2 psrc_gc 10.0 psrc_opp 10.8 psrc_opn 11.6 psrc_reg 12.4
    pdiode 13.2 ibp_gc 14.0 ibp_opp 14.8 ibp_opn 15.6 ibp_reg 16.4
    pdiode_gate 23.6 en_n_gate 24.4 en 25.2
}
set reach [dict create]

# take contacts of a device down to a track and remember how far the track must run
proc connect {track name contacts} {
    global tracks reach
    sd $name $contacts [dict get $tracks $track]
    foreach k $contacts { dict lappend reach $track [cx $name $k] }
}

# take the joined gate of fingers k1 to k2 up to a track
proc gate_to {track name k1 k2} {
    global tracks reach
    gate $name $k1 $k2 [dict get $tracks $track]
    dict lappend reach $track [gx $name $k1]
}

# join tracks at x with one metal3 trunk
proc join_tracks {x names} {
    global tracks reach
    set ys {}
    foreach track $names {
        lappend ys [dict get $tracks $track]
        dict lappend reach $track $x
    }
    trunk $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via2 $x $y }
}

proc build {} {
    global mirror_l n_unit_w p_unit_w n_pattern n_drain p_pattern p_ends tracks reach

    load bias
    catch {cellname delete (UNNAMED)}
    snap internal

    set n_ring_bottom -0.7
    set p_bottom 17.6
    set p_ring_bottom 17.0

    # place the enable inverter NMOS, the power-down pull and the input switch
    set ring1_x1 0.0
    set x [expr {$ring1_x1 + 0.7}]
    foreach name {xinv_n xoff_n} {
        mos $name sky130_fd_pr__nfet_01v8 [expr {$x + [width 0.5 1] / 2}] 0 0.42 0.5 1
        set x [expr {[right $name] + 0.8}]
    }
    mos xsw_in sky130_fd_pr__nfet_01v8 [expr {$x + [width 0.5 2] / 2}] 0 3 0.5 2
    set ring1_x2 [expr {[right xsw_in] + 0.7}]
    ptap_ring $ring1_x1 $n_ring_bottom $ring1_x2 [expr {[ypad xsw_in] + 0.85}]
    ring_tie $ring1_x1 $n_ring_bottom [dict get $tracks vss]
    dict lappend reach vss $ring1_x1
    connect en_n_lower xinv_n 0
    connect vss xinv_n 1
    gate_to en_lower xinv_n 0 0
    connect ndiode xoff_n 0
    connect vss xoff_n 1
    gate_to en_n_gate_lower xoff_n 0 0
    connect ibias xsw_in {0 2}
    connect ndiode xsw_in 1
    gate_to en_lower xsw_in 0 1

    # The three sinks and the two diode units lie in one row in the order
    # A B C D E E D C B A, one W 2 unit of each device per half, so that every sink has its
    # centroid on the diode's and a gradient moves the input and the outputs alike. The right
    # half is mirrored, drain and source swapped, and a dummy unit closes each end.
    set ring2_x1 [expr {$ring1_x2 + 1.5}]
    set pitch [expr {[width $mirror_l 1] + 0.63}]
    set x0 [expr {$ring2_x1 + 0.7 + [width $mirror_l 1] / 2}]
    set half [expr {[llength $n_pattern] / 2}]
    set count [dict create]
    set units {}
    mos n_dummy_1 sky130_fd_pr__nfet_01v8 $x0 0 $n_unit_w $mirror_l 1
    for {set u 0} {$u < [llength $n_pattern]} {incr u} {
        set role [lindex $n_pattern $u]
        dict incr count $role
        set name "${role}_[dict get $count $role]"
        mos $name sky130_fd_pr__nfet_01v8 [expr {$x0 + ($u + 1) * $pitch}] 0 $n_unit_w $mirror_l 1
        set drain [expr {$u < $half ? 1 : 0}]
        connect [dict get $n_drain $role] $name $drain
        connect vss $name [expr {1 - $drain}]
        gate_to ndiode_gate $name 0 0
    }
    mos n_dummy_2 sky130_fd_pr__nfet_01v8 [expr {$x0 + ([llength $n_pattern] + 1) * $pitch}] 0 $n_unit_w $mirror_l 1
    set ring2_x2 [expr {[right n_dummy_2] + 0.7}]
    tied_ptap $ring2_x1 $n_ring_bottom $ring2_x2 [expr {[ypad n_dummy_1] + 0.85}] [dict get $tracks vss]
    dict lappend reach vss $ring2_x2
    dummy n_dummy_1 $ring2_x1
    dummy n_dummy_2 $ring2_x2

    # place the enable inverter PMOS, the power-down pull and the five headers in one avdd well
    set well_x1 -0.5
    set x [expr {$well_x1 + 0.7}]
    foreach name {xinv_p xoff_p} {
        mos $name sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 1] / 2}] $p_bottom 0.42 0.5 1
        set x [expr {[right $name] + 0.8}]
    }
    set headers {xhdr_gc psrc_gc xhdr_opp psrc_opp xhdr_opn psrc_opn xhdr_reg psrc_reg xhdr_diode psrc_diode}
    foreach {name source} $headers {
        mos $name sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 1] / 2}] $p_bottom $p_unit_w 0.5 1
        set x [expr {[right $name] + 0.8}]
    }
    connect en_n_upper xinv_p 0
    connect avdd xinv_p 1
    gate_to en xinv_p 0 0
    connect pdiode xoff_p 0
    connect avdd xoff_p 1
    gate_to en xoff_p 0 0
    foreach {name source} $headers {
        connect $source $name 0
        connect avdd $name 1
        gate_to en_n_gate $name 0 0
    }

    # The four sources and the diode lie in one row in the order A B C D E E D C B A, one
    # W 4 unit of each device per half, so that every source has its centroid on the diode's.
    # The right half is mirrored, drain and source swapped, and a dummy unit closes each end.
    set pitch [expr {[width $mirror_l 1] + 0.6}]
    set x0 [expr {$x + 1.0 + [width $mirror_l 1] / 2}]
    set half [expr {[llength $p_pattern] / 2}]
    set count [dict create]
    mos p_dummy_1 sky130_fd_pr__pfet_01v8_lvt $x0 $p_bottom $p_unit_w $mirror_l 1
    for {set u 0} {$u < [llength $p_pattern]} {incr u} {
        set role [lindex $p_pattern $u]
        dict incr count $role
        set name "${role}_[dict get $count $role]"
        mos $name sky130_fd_pr__pfet_01v8_lvt [expr {$x0 + ($u + 1) * $pitch}] $p_bottom $p_unit_w $mirror_l 1
        lassign [dict get $p_ends $role] source drain
        set k [expr {$u < $half ? 1 : 0}]
        connect $drain $name $k
        connect $source $name [expr {1 - $k}]
        gate_to pdiode_gate $name 0 0
    }
    mos p_dummy_2 sky130_fd_pr__pfet_01v8_lvt [expr {$x0 + ([llength $p_pattern] + 1) * $pitch}] $p_bottom $p_unit_w $mirror_l 1
    set well_x2 [expr {[right p_dummy_2] + 0.7}]
    tied_nwell $well_x1 $p_ring_bottom $well_x2 [expr {[ypad p_dummy_1] + 0.85}] [dict get $tracks avdd]
    dict lappend reach avdd $well_x1 $well_x2
    dummy p_dummy_2 $well_x2

    # The headers lie between the left dummy and the well's side, so that dummy goes down to
    # the avdd track beside it.
    set x_tie [expr {[cx p_dummy_1 0] - 1.0}]
    dummy p_dummy_1 $x_tie
    vline $x_tie [dict get $tracks avdd] [ypad p_dummy_1]
    via1 $x_tie [dict get $tracks avdd]
    dict lappend reach avdd $x_tie

    # join the enable and its complement on the left, the mirror gates on the right
    set x_left [expr {min($ring1_x1, $well_x1) - 1.2}]
    join_tracks $x_left {en_lower en}
    join_tracks [expr {$x_left - 0.8}] {en_n_lower en_n_gate_lower en_n_upper en_n_gate}
    set x_right [expr {max($ring2_x2, $well_x2) + 1.0}]
    join_tracks $x_right {ndiode ndiode_gate}
    join_tracks [expr {$x_right + 0.8}] {pdiode_lower pdiode pdiode_gate}

    # draw every track over the contacts that it serves
    dict for {track xs} $reach {
        set y [dict get $tracks $track]
        track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    }

    # label the ports in the schematic's order
    foreach port {avdd vss ibias en ibp_gc ibn_gc ibn_dcoc ibp_opp ibp_opn ibp_reg} {
        set xs [dict get $reach $port]
        pin $port metal2 [expr {[tcl::mathfunc::min {*}$xs] + 0.2}] [dict get $tracks $port]
    }

    return [write_layout bias]
}

layout_main bias
