# sdc_res layout

source layout/primitives.tcl

# size the units as in the schematic
set unit_l 105.5
set unit_pitch 1.17
set units_per_resistor 4
set cap_side 50

# list the resistors in pattern order, with the nets of their left and right ends
set resistors {
    xr1_pp {sig_ls inp_p}
    xr2_pp {vcm inp_p}
    xr1_pn {ref_ls inn_p}
    xr2_pn {outp_i inn_p}
    xr1_np {ref_ls inp_n}
    xr2_np {vcm inp_n}
    xr1_nn {sig_ls inn_n}
    xr2_nn {outn_i inn_n}
}

# list the MIMs from the bottom of the column up, with their top and bottom plate nets
set caps {
    xc2_nn {outn_i inn_n}
    xc2_np {inp_n vcm}
    xc2_pn {outp_i inn_p}
    xc2_pp {inp_p vcm}
}

# Locate unit k and the pads at its ends. The generator draws each unit 4.16 um longer than
# its L, with a metal1 pad of 2.1 um on the contact at each end.
proc unit_x {k} { global unit_pitch; return [expr {0.345 + $k * $unit_pitch}] }
proc pad_bottom {} { return 0.03 }
proc pad_top {} { global unit_l; return [expr {$unit_l + 4.13}] }

# take the lower pad of unit k down to the track at y
proc unit_down {k y} {
    set x [unit_x $k]
    vline $x $y [expr {[pad_bottom] + 0.5}]
    via1 $x $y
}

# join the pads of units k1 and k2 by a metal1 strap at y, above or below the array
proc strap {k1 k2 y side} {
    set edge [expr {$side eq "top" ? [pad_top] - 0.5 : [pad_bottom] + 0.5}]
    foreach k [list $k1 $k2] { vline [unit_x $k] $y $edge }
    hline $y [expr {[unit_x $k1] - 0.115}] [expr {[unit_x $k2] + 0.115}]
}

proc build {} {
    global unit_l unit_pitch units_per_resistor cap_side resistors caps

    load sdc_res
    catch {cellname delete (UNNAMED)}
    snap internal

    # The eight resistors are interleaved as one array of four units each, in the order
    # A B C D E F G H H G F E D C B A, twice over. Every resistor then has its centroid in
    # the middle of the array, so a gradient along it moves all eight alike and keeps the
    # ratios that set the output common mode and the gain. A dummy unit closes each end.
    set names [dict keys $resistors]
    set count [llength $names]
    set pattern {}
    for {set half 0} {$half < $units_per_resistor / 2} {incr half} {
        set pattern [concat $pattern $names [lreverse $names]]
    }
    set units [expr {[llength $pattern] + 2}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 array l $unit_l nx $units guard 0
    place array 0 0
    set array_x2 [expr {[unit_x [expr {$units - 1}]] + 0.345}]

    # set the strap levels, the innermost strap of each side next to the array
    set top_levels {}
    set bottom_levels {}
    for {set i 0} {$i < $count} {incr i} {
        lappend top_levels [expr {[pad_top] + 0.65 + ($count - 1 - $i) * 0.5}]
        lappend bottom_levels [expr {-0.6 - $i * 0.5}]
    }

    # set the port tracks under the array
    set nets {vss sig_ls ref_ls vcm outp_i outn_i inp_p inn_p inp_n inn_n}
    set y -6.2
    set reach [dict create]
    foreach net $nets {
        dict set track $net $y
        set y [expr {$y - 0.8}]
    }

    # chain each resistor's units, pattern positions i, n-1-i, n+i and 2n-1-i
    set last [expr {[llength $pattern] - 1}]
    for {set i 0} {$i < $count} {incr i} {
        set positions {}
        for {set p 0} {$p <= $last} {incr p} {
            if {[lindex $pattern $p] eq [lindex $names $i]} { lappend positions [expr {$p + 1}] }
        }
        lassign $positions u0 u1 u2 u3
        strap $u0 $u1 [lindex $top_levels $i] top
        strap $u1 $u2 [lindex $bottom_levels $i] bottom
        strap $u2 $u3 [lindex $top_levels $i] top
        lassign [dict get $resistors [lindex $names $i]] left right
        unit_down $u0 [dict get $track $left]
        unit_down $u3 [dict get $track $right]
        dict lappend reach $left [unit_x $u0]
        dict lappend reach $right [unit_x $u3]
    }

    # ring the array with taps to vss and short both dummies to it
    set ring_x1 -1.6
    set ring_x2 [expr {$array_x2 + 1.6}]
    set ring_y1 -5.0
    set ring_y2 [expr {[lindex $top_levels 0] + 1.0}]
    ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    ring_tie $ring_x1 $ring_y1 [dict get $track vss]
    dict lappend reach vss $ring_x1
    foreach {k x_ring} [list 0 $ring_x1 [expr {$units - 1}] $ring_x2] {
        foreach y [list [expr {[pad_bottom] + 1.05}] [expr {[pad_top] - 1.05}]] {
            hline $y $x_ring [unit_x $k]
        }
    }

    # stack the MIMs in a column right of the array, the twins of each op-amp side by side
    set col_x1 [expr {$ring_x2 + 7.5}]
    set y 0.0
    foreach {name plates} $caps {
        set bounds [mim $name $cap_side $cap_side $col_x1 $y]
        dict set cap_box $name $bounds
        set y [expr {[lindex $bounds 3] + 2.0}]
    }

    # Take each top plate left on metal4 and each bottom plate right on metal3. A lower MIM's
    # riser sits nearer the column, so that no stub crosses another riser.
    set k 0
    foreach {name plates} $caps {
        lassign $plates top bottom
        lassign [dict get $cap_box $name] x1 y1 x2 y2
        set y_stub [expr {($y1 + $y2) / 2}]

        set x [expr {$x1 - 1.4 - $k * 1.4}]
        set y_line [dict get $track $top]
        rect m4 [expr {$x - 0.3}] [expr {$y_line + 0.8}] [expr {$x + 0.3}] [expr {$y_stub + 0.5}]
        rect m4 [expr {$x - 0.3}] [expr {$y_stub - 0.5}] [expr {$x1 + 1.5}] [expr {$y_stub + 0.5}]
        via3 $x [expr {$y_line + 1.0}]
        trunk $x $y_line [expr {$y_line + 1.2}]
        via2 $x $y_line
        dict lappend reach $top $x

        set x [expr {$x2 + 1.2 + $k * 1.0}]
        set y_line [dict get $track $bottom]
        trunk $x $y_line [expr {$y_stub + 0.2}]
        rect m3 [expr {$x2 - 0.6}] [expr {$y_stub - 0.2}] [expr {$x + 0.2}] [expr {$y_stub + 0.2}]
        via2 $x $y_line
        dict lappend reach $bottom $x
        incr k
    }

    # draw each track from the left edge to its last contact
    set x_left [expr {$ring_x1 - 0.6}]
    foreach net $nets {
        set x_end [tcl::mathfunc::max {*}[dict get $reach $net]]
        track [dict get $track $net] $x_left [expr {$x_end + 0.3}]
    }

    # label the ports in the schematic's order
    foreach net $nets { pin $net metal2 [expr {$x_left + 0.3}] [dict get $track $net] }

    return [write_layout sdc_res]
}

layout_main sdc_res
