# out_clamp layout

source layout/primitives.tcl

# draw a metal2 track between two points given in either order
proc span {y xa xb} { track $y [expr {min($xa, $xb) - 0.3}] [expr {max($xa, $xb) + 0.3}] }

# join metal2 tracks at x with one metal3 trunk and a via on each
proc join_tracks {x ys} {
    trunk $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via2 $x $y }
}

# Draw the switches of one side. side is 1 for the n side, right of the centre line, and -1 for
# the p side, its mirror image. Every x is taken as a distance from the centre line, and the
# contact nearer the centre is the input, so that both sides are drawn exactly alike.
proc switches {side pin_in pin_out x_start} {
    upvar tracks tracks
    dict with tracks {}

    set name_n [expr {$side > 0 ? "xseries_n_n" : "xseries_p_n"}]
    set shunt_n [expr {$side > 0 ? "xshunt_n_n" : "xshunt_p_n"}]
    set name_p [expr {$side > 0 ? "xseries_n_p" : "xseries_p_p"}]
    set shunt_p [expr {$side > 0 ? "xshunt_n_p" : "xshunt_p_p"}]
    set inner [expr {$side > 0 ? 0 : 1}]
    set outer [expr {1 - $inner}]

    # place the series and shunt gates, the series gate nearer the centre
    set d_series [expr {$x_start + 0.7 + [width 0.35 1] / 2}]
    set d_shunt [expr {$d_series + 2.0}]
    set d_ring [expr {$d_shunt + [width 0.35 1] / 2 + 0.7}]
    mos $name_n sky130_fd_pr__nfet_01v8 [expr {$side * $d_series}] 0 4 0.15 1
    mos $shunt_n sky130_fd_pr__nfet_01v8 [expr {$side * $d_shunt}] 0 2 0.15 1
    mos $name_p sky130_fd_pr__pfet_01v8_lvt [expr {$side * $d_series}] $p_bottom 8 0.35 1
    mos $shunt_p sky130_fd_pr__pfet_01v8_lvt [expr {$side * $d_shunt}] $p_bottom 2 0.35 1

    # draw the tap ring and the avdd well of the side
    set x_in [expr {$side * $x_start}]
    set x_out [expr {$side * $d_ring}]
    set x1 [expr {min($x_in, $x_out)}]
    set x2 [expr {max($x_in, $x_out)}]
    tied_ptap $x1 $n_ring_bottom $x2 [expr {[ypad $name_n] + 0.85}] $y_vss
    tied_nwell $x1 $p_ring_bottom $x2 [expr {[ypad $name_p] + 0.85}] $y_avdd

    # take the contacts down, the input inside and vcm outside
    sd $name_n $inner $y_in
    sd $name_n $outer $y_pin
    sd $shunt_n $inner $y_pin
    sd $shunt_n $outer $y_vcm
    sd $name_p $inner $y_p_in
    sd $name_p $outer $y_p_pin
    sd $shunt_p $inner $y_p_pin
    sd $shunt_p $outer $y_p_vcm
    gate $name_n 0 0 $y_series_on
    gate $shunt_n 0 0 $y_shunt_on
    gate $name_p 0 0 $y_series_n
    gate $shunt_p 0 0 $y_shunt_n

    # join the two rows outside the ring
    set x_riser_in [expr {$side * ($d_ring + 0.7)}]
    set x_riser_pin [expr {$side * ($d_ring + 1.5)}]
    set x_riser_vcm [expr {$side * ($d_ring + 2.3)}]
    span $y_in [cx $name_n $inner] $x_riser_in
    span $y_p_in [cx $name_p $inner] $x_riser_in
    span $y_pin [cx $name_n $outer] $x_riser_pin
    span $y_p_pin [cx $name_p $outer] $x_riser_pin
    span $y_p_vcm [cx $shunt_p $outer] $x_riser_vcm
    riser $x_riser_in $y_in $y_p_in
    riser $x_riser_pin $y_pin $y_p_pin
    riser $x_riser_vcm $y_vcm $y_p_vcm

    pin $pin_in metal2 [expr {$side * ($d_ring + 0.2)}] $y_in
    pin $pin_out metal2 [expr {$side * ($d_ring + 1.0)}] $y_pin

    # hand back the gate positions and the outer end of the side
    return [list [gx $name_n 0] [gx $shunt_n 0] [expr {$side * ($d_ring + 2.6)}]]
}

proc build {} {
    load out_clamp
    catch {cellname delete (UNNAMED)}
    snap internal

    # set the tracks under the lower row
    # The input and pin tracks of the sides share their levels with the logic's drains.
    dict set tracks y_vss -1.6
    dict set tracks y_in -2.4
    dict set tracks y_pin -3.2
    dict set tracks y_vcm -4.0

    # set the gate tracks above the lower row
    set y_gate {6.0 6.8 7.6}
    dict set tracks y_series_on 8.4
    dict set tracks y_shunt_on 9.2

    # set the tracks under the upper row
    dict set tracks y_p_vcm 10.4
    dict set tracks y_p_pin 11.2
    dict set tracks y_p_in 12.0
    dict set tracks y_avdd 12.8

    # set the gate tracks above the upper row
    set y_p_gate {24.0 24.8 25.6}
    dict set tracks y_series_n 26.4
    dict set tracks y_shunt_n 27.2

    dict set tracks n_ring_bottom -0.7
    dict set tracks p_bottom 14.0
    dict set tracks p_ring_bottom 13.4
    dict with tracks {}

    # The logic stands in seven columns, each an NMOS under its PMOS, in the order of the chain:
    # clamp inverter, series NOR, series inverter, series delay, shunt NOR, shunt inverter, shunt
    # delay. Each NOR is one diffusion of two fingers, parallel in the NMOS and in series in the
    # PMOS, whose inner node needs no wire. The columns are centred on the line between the sides.
    set columns {
        inv 1 clamp_n xinv_n xinv_p
        nor_series 2 series_on {} {}
        inv_series 1 series_n xinv_series_n xinv_series_p
        late_series 1 series_late xlate_series_n xlate_series_p
        nor_shunt 2 shunt_on {} {}
        inv_shunt 1 shunt_n xinv_shunt_n xinv_shunt_p
        late_shunt 1 shunt_late xlate_shunt_n xlate_shunt_p
    }
    set logic_width 1.4
    foreach {column nf net name_n name_p} $columns {
        set logic_width [expr {$logic_width + [width 0.5 $nf] + 1.4}]
    }
    set logic_width [expr {$logic_width - 0.7}]
    set logic_x1 [expr {-$logic_width / 2}]
    set logic_x2 [expr {$logic_width / 2}]

    set x [expr {$logic_x1 + 0.7}]
    set risers {}
    foreach {column nf net name_n name_p} $columns {
        if {$name_n eq ""} {
            set name_n ${column}_n
            set name_p ${column}_p
        }
        set w_p [expr {$nf == 2 ? 0.84 : 0.42}]
        set center [expr {$x + [width 0.5 $nf] / 2}]
        mos $name_n sky130_fd_pr__nfet_01v8 $center 0 0.42 0.5 $nf
        mos $name_p sky130_fd_pr__pfet_01v8 $center $p_bottom $w_p 0.5 $nf
        set x_riser [expr {[right $name_n] + 0.7}]
        dict set risers $net [list $x_riser $name_n $name_p]
        set x [expr {$x_riser + 0.7}]
    }
    tied_ptap $logic_x1 $n_ring_bottom $logic_x2 [expr {[ypad xinv_series_n] + 0.85}] $y_vss
    tied_nwell $logic_x1 $p_ring_bottom $logic_x2 [expr {[ypad nor_series_p] + 0.85}] $y_avdd

    # take sources to the rails and every output to its riser
    foreach net [dict keys $risers] {
        lassign [dict get $risers $net] x_riser name_n name_p
        set nf [param $name_n nf]
        if {$nf == 1} {
            sd $name_n 0 $y_vss
            sd $name_n 1 $y_in
            sd $name_p 0 $y_avdd
            sd $name_p 1 $y_p_in
        } else {
            sd $name_n {0 2} $y_vss
            sd $name_n 1 $y_in
            sd $name_p 0 $y_avdd
            sd $name_p 2 $y_p_in
        }
        span $y_in [cx $name_n 1] $x_riser
        span $y_p_in [cx $name_p $nf] $x_riser
    }

    # take the gates of each column up to the tracks of their nets
    # Each entry is the net, the column, its finger and the gate track level of both rows.
    set x_clamp [expr {$logic_x1 - 0.7}]
    set gates {
        clamp inv 0 0 0
        clamp nor_series 0 0 0
        shunt_late nor_series 1 2 2
        series_on inv_series 0 series_on 0
        series_n late_series 0 0 series_n
        clamp_n nor_shunt 0 1 1
        series_late nor_shunt 1 0 0
        shunt_on inv_shunt 0 shunt_on 0
        shunt_n late_shunt 0 0 shunt_n
    }
    set names [dict create inv {xinv_n xinv_p} nor_series {nor_series_n nor_series_p} \
        inv_series {xinv_series_n xinv_series_p} late_series {xlate_series_n xlate_series_p} \
        nor_shunt {nor_shunt_n nor_shunt_p} inv_shunt {xinv_shunt_n xinv_shunt_p} \
        late_shunt {xlate_shunt_n xlate_shunt_p}]
    foreach {net column finger level_n level_p} $gates {
        lassign [dict get $names $column] name_n name_p
        set y_n [expr {[string is integer $level_n] ? [lindex $y_gate $level_n] : [dict get $tracks y_$level_n]}]
        set y_p [expr {[string is integer $level_p] ? [lindex $y_p_gate $level_p] : [dict get $tracks y_$level_p]}]
        gate $name_n $finger $finger $y_n
        gate $name_p $finger $finger $y_p
        dict lappend ends $net [list $y_n [gx $name_n $finger]] [list $y_p [gx $name_p $finger]]
    }

    # draw the switches of both sides
    set side_start [expr {$logic_x2 + 2.5}]
    lassign [switches 1 outn_i outn $side_start] x_series_right x_shunt_right x_right
    lassign [switches -1 outp_i outp $side_start] x_series_left x_shunt_left x_left

    # run the four switch controls across the whole cell, left to right alike
    span $y_series_on $x_series_left $x_series_right
    span $y_shunt_on $x_shunt_left $x_shunt_right
    span $y_series_n $x_series_left $x_series_right
    span $y_shunt_n $x_shunt_left $x_shunt_right

    # join each net's gate tracks to its riser
    dict set risers clamp [list $x_clamp {} {}]
    foreach net [dict keys $ends] {
        set x_riser [lindex [dict get $risers $net] 0]
        set levels {}
        if {$net ne "clamp"} { lappend levels $y_in $y_p_in }
        foreach end [dict get $ends $net] {
            lassign $end y x
            if {$y != $y_series_on && $y != $y_shunt_on && $y != $y_series_n && $y != $y_shunt_n} {
                span $y $x $x_riser
            }
            if {$y ni $levels} { lappend levels $y }
        }
        join_tracks $x_riser $levels
    }

    # run the rails and vcm across the whole cell
    track $y_vss $x_left $x_right
    track $y_avdd $x_left $x_right
    track $y_vcm $x_left $x_right

    # label the ports
    pin avdd metal2 [expr {$logic_x1 + 0.5}] $y_avdd
    pin vss metal2 [expr {$logic_x1 + 0.5}] $y_vss
    pin clamp metal2 [expr {$x_clamp + 0.5}] [lindex $y_gate 0]
    pin vcm metal2 0 $y_vcm

    return [write_layout out_clamp]
}

layout_main out_clamp
