# dcoc layout

source layout/primitives.tcl

# mirror array: 11 by 13 units of L 4 um, a dummy column at each side and a dummy row at top and bottom
set array_rows 11
set array_columns 13
set unit_l 4
set unit_gap 0.63

# Three n-tap columns inside the array keep every unit within 15 um of a tap (LU.3).
set tap_after {3 7 11}
set tap_gap 0.8

# follower wells: each follower in two wells of 12 fingers
set follower_w 10
set follower_l 1.5
set follower_nf 12

# mirror roles: schematic device, finger width, source net and drain net
set roles {
    diode {device xmir_diode w 2 source src_diode drain ibn}
    sig {device xmir_sig w 2 source src_sig drain sig_ls}
    base {device xmir_base w 2 source src_base drain ref_ls}
    bit3 {device xmir_bit3 w 2 source src_bit3 drain ref_ls}
    bit2 {device xmir_bit2 w 2.25 source src_bit2 drain ref_ls}
    bit1 {device xmir_bit1 w 2.25 source src_bit1 drain ref_ls}
    bit0 {device xmir_bit0 w 2.25 source src_bit0 drain ref_ls}
}

# order of the metal2 tracks under an array row, from the bottom
set array_nets {src_sig src_base src_bit3 src_bit2 src_bit1 src_bit0 src_diode ref_ls sig_ls}

# Assign every mirror finger a cell of the array. The LSB sits in the centre cell and the diode
# on the eight cells around it. Each further finger is paired with the cell mirrored through the
# centre, so that each source has its centroid on the diode. Bit 3 and the base have an odd count,
# so each also takes three cells whose offsets add up to zero. The signal source and the base
# share the rest in proportion, nearest the centre first, so that code 8 (base and bit 3) and the
# signal source see the same gradients.
proc mirror_roles {rows columns} {
    set center_row [expr {$rows / 2}]
    set center_column [expr {$columns / 2}]
    set cells [dict create]
    set put {{di dj role} {
        upvar cells cells center_row center_row center_column center_column
        set key [list [expr {$center_row + $di}] [expr {$center_column + $dj}]]
        if {[dict exists $cells $key]} { error "mirror cell $key is assigned twice" }
        dict set cells $key $role
    }}
    apply $put 0 0 bit0
    foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} { apply $put $di $dj diode }
    foreach {di dj} {2 1 -2 1 0 -2} {
        apply $put $di $dj bit3
        apply $put [expr {-$di}] [expr {-$dj}] base
    }
    foreach {role di dj} {bit1 2 0 bit2 1 2 bit2 1 -2 bit3 2 2 bit3 2 -2 bit3 3 0} {
        apply $put $di $dj $role
        apply $put [expr {-$di}] [expr {-$dj}] $role
    }

    # share the remaining pairs between the signal source (32 pairs) and the base (26 pairs)
    set free {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set di [expr {$i - $center_row}]
            set dj [expr {$j - $center_column}]
            if {$di < 0 || ($di == 0 && $dj < 0)} continue
            if {[dict exists $cells [list $i $j]]} continue
            lappend free [list [expr {$di * $di + $dj * $dj}] $di $dj]
        }
    }
    set free [lsort -integer -index 0 $free]
    set total [llength $free]
    set sig_pairs 32
    set balance 0
    foreach item $free {
        lassign $item distance di dj
        incr balance $sig_pairs
        if {2 * $balance >= $total} {
            set role sig
            incr balance -$total
        } else {
            set role base
        }
        apply $put $di $dj $role
        apply $put [expr {-$di}] [expr {-$dj}] $role
    }
    return $cells
}

# give the centre of array column c, dummies included
proc column_x {c} {
    global column_x0 unit_pitch tap_after tap_gap
    set x [expr {$column_x0 + $c * $unit_pitch}]
    foreach t $tap_after { if {$c > $t} { set x [expr {$x + $tap_gap}] } }
    return $x
}

# draw a column of n taps from y1 to y2 at x, inside an n-well
proc tap_column {x y1 y2} {
    box [um [expr {$x - 0.085}]] [um $y1] [um [expr {$x + 0.085}]] [um $y2]
    paint li
    paint nsd
    box [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.3}]]
    paint nsc
}

# place a MOS with the top of its diffusion on top
proc mos_top {name type cx top w l nf} { mos $name $type $cx [expr {$top - $w}] $w $l $nf }

# tie every terminal of a row of dummies to the ring sides at x1 and x2
proc dummy_row {names x1 x2} {
    set y [expr {[ybot [lindex $names 0]] - 0.35}]
    foreach name $names {
        for {set k 0} {$k <= [param $name nf]} {incr k} { vline [cx $name $k] $y [ybot $name] }
    }
    hline $y $x1 $x2
    hline [ypad [lindex $names 0]] $x1 $x2
}

# place devices left to right from x with a gap between them and return the next free x
proc row_of {specs x bottom gap} {
    foreach {name type w l nf} $specs {
        mos $name $type [expr {$x + [width $l $nf] / 2}] $bottom $w $l $nf
        set x [expr {[right $name] + $gap}]
    }
    return $x
}

proc build {} {
    global array_rows array_columns unit_l unit_gap follower_w follower_l follower_nf roles array_nets
    global column_x0 unit_pitch tap_after tap_gap

    load dcoc
    catch {cellname delete (UNNAMED)}
    snap internal

    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8

    # set the tracks under the NMOS row
    set y_vss -1.6
    set y_low_a -2.4
    set y_low_b -3.2

    # set the NMOS gate tracks and the tracks under the PMOS row
    set y_en_gate 5.8
    set y_dcoc_gate 6.6
    set y_source [dict create src_sig 7.8 src_base 8.6 src_diode 9.4 src_bit3 10.2 src_bit2 11.0 src_bit1 11.8 src_bit0 12.6]
    set y_mid 13.4
    set y_avdd 14.2
    set n_ring_bottom -0.7
    set p_ring_bottom 14.8
    set p_bottom 15.4

    # place the PMOS row: enable inverter, pull-up, each NAND beside its bit header, then the headers
    # of the diode, the base and the signal source
    set x_left 0.0
    set specs [list xinv_p $pfet 0.42 0.5 1 xpull $pfet 0.42 0.5 1]
    foreach k {0 1 2 3} w {0.5 1.125 2.25 4.5} {
        lappend specs xnand${k}_p $pfet 0.42 0.5 2 xhdr_bit$k $pfet $w 0.5 1
    }
    # Headers wider than 8 um are split into fingers of equal width.
    lappend specs xhdr_diode $pfet 4 0.5 1 xhdr_base $pfet 6.875 0.5 4 xhdr_sig $pfet 8 0.5 4
    set x [row_of $specs [expr {$x_left + 0.7}] $p_bottom 0.8]
    set p_x2 [expr {$x - 0.8 + 0.7}]
    set p_ring_top [expr {[ypad xhdr_sig] + 0.85}]
    nwell_ring $x_left $p_ring_bottom $p_x2 $p_ring_top
    ring_tie $x_left $p_ring_bottom $y_avdd
    ring_tie $p_x2 $p_ring_bottom $y_avdd

    # set the PMOS gate tracks
    set y_hdr_gate [expr {$p_ring_top + 0.65}]
    set y_dcoc_p [expr {$y_hdr_gate + 0.8}]
    set y_en_p [expr {$y_hdr_gate + 1.6}]
    set y_en_n [expr {$y_hdr_gate + 2.4}]

    # place the NMOS row under the PMOS row: inverter and NANDs below their PMOS, switches under the headers
    mos xinv_n $nfet [param xinv_p cx] 0 0.42 0.5 1
    foreach k {0 1 2 3} { mos xnand${k}_n $nfet [param xnand${k}_p cx] 0 0.42 0.5 2 }
    mos xsw_sig $nfet [param xhdr_base cx] 0 4 0.5 1
    mos xsw_ref $nfet [param xhdr_sig cx] 0 4 0.5 1
    set n_x2 [expr {[right xsw_ref] + 0.7}]
    tied_ptap $x_left $n_ring_bottom $n_x2 [expr {[ypad xsw_sig] + 0.85}] $y_vss

    # set the risers of the control nets
    set x_en [expr {$x_left - 0.9}]
    set x_en_n [expr {$x_left - 1.7}]
    set x_avdd [expr {$x_left - 2.5}]
    set x_ibn [expr {([right xinv_p] + [cx xpull 0] - 0.145) / 2}]

    # wire the enable inverter
    sd xinv_n 0 $y_low_a
    sd xinv_n 1 $y_vss
    gate xinv_n 0 0 $y_en_gate
    sd xinv_p 0 $y_mid
    sd xinv_p 1 $y_avdd
    gate xinv_p 0 0 $y_en_p
    track $y_low_a [expr {$x_en_n - 0.3}] [expr {[cx xinv_n 0] + 0.3}]
    track $y_mid [expr {$x_en_n - 0.3}] [expr {[cx xinv_p 0] + 0.3}]
    trunk $x_en_n $y_low_a $y_en_n
    foreach y [list $y_low_a $y_mid $y_en_n] { via2 $x_en_n $y }

    # wire the pull-up to ibn
    sd xpull 0 $y_mid
    sd xpull 1 $y_avdd
    gate xpull 0 0 $y_en_p
    track $y_mid [expr {$x_ibn - 0.3}] [expr {[cx xpull 0] + 0.3}]

    # wire each NAND and its bit header
    # The series NMOS of a NAND share one diffusion, nandK in the middle. The parallel PMOS share
    # their drain, hdrK_n.
    foreach k {0 1 2 3} {
        set n xnand${k}_n
        set p xnand${k}_p
        set h xhdr_bit$k
        sd $n 0 $y_low_a
        sd $n 2 $y_vss
        gate $n 0 0 $y_en_gate
        gate $n 1 1 $y_dcoc_gate
        sd $p {0 2} $y_avdd
        sd $p 1 $y_mid
        gate $p 0 0 $y_en_p
        gate $p 1 1 $y_dcoc_p
        sd $h 0 [dict get $y_source src_bit$k]
        sd $h 1 $y_avdd
        gate $h 0 0 $y_hdr_gate

        set x_dcoc [expr {[cx $p 0] - 0.145 - 0.4}]
        set x_hdr_n [expr {[right $p] + 0.4}]
        dict set risers dcoc$k $x_dcoc
        track $y_dcoc_gate [expr {$x_dcoc - 0.3}] [expr {[gx $n 1] + 0.3}]
        track $y_dcoc_p [expr {$x_dcoc - 0.3}] [expr {[gx $p 1] + 0.3}]
        riser $x_dcoc $y_dcoc_gate $y_dcoc_p
        track $y_low_a [expr {[cx $n 0] - 0.3}] [expr {$x_hdr_n + 0.3}]
        track $y_mid [expr {[cx $p 1] - 0.3}] [expr {$x_hdr_n + 0.3}]
        track $y_hdr_gate [expr {$x_hdr_n - 0.3}] [expr {[gx $h 0] + 0.3}]
        trunk $x_hdr_n $y_low_a $y_hdr_gate
        foreach y [list $y_low_a $y_mid $y_hdr_gate] { via2 $x_hdr_n $y }
    }

    # wire the headers of the diode, the base and the signal source
    sd xhdr_diode 0 [dict get $y_source src_diode]
    sd xhdr_diode 1 $y_avdd
    gate xhdr_diode 0 0 $y_en_n
    foreach {name net} {xhdr_base src_base xhdr_sig src_sig} {
        sd $name {0 2 4} [dict get $y_source $net]
        sd $name {1 3} $y_avdd
        gate $name 0 3 $y_en_n 0
    }

    # join en of both rows
    track $y_en_gate [expr {$x_en - 0.3}] [expr {[gx xsw_ref 0] + 0.3}]
    track $y_en_p [expr {$x_en - 0.3}] [expr {[gx xnand3_p 0] + 0.3}]
    riser $x_en $y_en_gate $y_en_p
    track $y_en_n [expr {$x_en_n - 0.3}] [expr {[gx xhdr_sig 0] + 0.3}]

    # wire the switches and the rails
    sd xsw_sig 0 $y_low_a
    sd xsw_ref 0 $y_low_b
    sd xsw_sig 1 $y_vss
    sd xsw_ref 1 $y_vss
    gate xsw_sig 0 0 $y_en_gate
    gate xsw_ref 0 0 $y_en_gate
    track $y_vss [expr {$x_left - 0.3}] [expr {$n_x2 + 0.3}]
    track $y_avdd [expr {$x_avdd - 0.3}] [expr {$p_x2 + 0.3}]

    # Each follower is split into two wells of 12 fingers, because its body is its own source and
    # it cannot share a well with its twin. The four wells sit two by two in the order A B over B A,
    # so both followers have their centroid in the middle of the block. A dummy finger closes each
    # end of every well.
    set f_x1 [expr {max($n_x2, $p_x2) + 4.5}]
    set f_y0 -6.0
    set f_pitch 17.4
    foreach f {0 1} order {{sig ref} {ref sig}} {
        set y_base [expr {$f_y0 + $f * $f_pitch}]
        dict set follower_rows $f [dict create drain_ref [expr {$y_base + 0.4}] drain_sig [expr {$y_base + 1.2}] \
            ref_ls [expr {$y_base + 2.0}] sig_ls [expr {$y_base + 2.8}] \
            tia [expr {$y_base + 15.8}] vrep [expr {$y_base + 16.6}]]
        set bottom [expr {$y_base + 4.0}]
        set well_x1 $f_x1
        foreach side $order {
            set name xfol_${side}_$f
            set tracks [dict get $follower_rows $f]
            set x [row_of [list ${name}_dummy_1 $lvt $follower_w $follower_l 1 \
                $name $lvt $follower_w $follower_l $follower_nf \
                ${name}_dummy_2 $lvt $follower_w $follower_l 1] [expr {$well_x1 + 0.7}] $bottom 0.6]
            set well_x2 [expr {$x - 0.6 + 0.7}]
            tied_nwell $well_x1 [expr {$y_base + 3.4}] $well_x2 [expr {[ypad $name] + 0.85}] [dict get $tracks ${side}_ls]
            dummy ${name}_dummy_1 $well_x1
            dummy ${name}_dummy_2 $well_x2
            set sources {}
            set drains {}
            for {set k 0} {$k <= $follower_nf} {incr k} {
                if {$k % 2} { lappend drains $k } else { lappend sources $k }
            }
            sd $name $sources [dict get $tracks ${side}_ls]
            sd $name $drains [dict get $tracks drain_$side]
            gate $name 0 [expr {$follower_nf - 1}] [dict get $tracks [expr {$side eq "sig" ? "tia" : "vrep"}]] [expr {$follower_nf / 2}]
            set well_x1 [expr {$well_x2 + 2.2}]
        }
        set f_x2 $well_x2
    }

    # run the follower tracks over the block and join its two rows
    set x_tia [expr {$f_x1 - 0.9}]
    set x_vrep [expr {$f_x1 - 1.7}]
    set x_drain_sig [expr {$f_x1 - 2.5}]
    set x_drain_ref [expr {$f_x1 - 3.3}]
    foreach f {0 1} {
        set tracks [dict get $follower_rows $f]
        track [dict get $tracks tia] [expr {$x_tia - 0.3}] [expr {$f_x2 + 0.3}]
        track [dict get $tracks vrep] [expr {$x_vrep - 0.3}] [expr {$f_x2 + 0.3}]
        track [dict get $tracks drain_sig] [expr {$x_drain_sig - 0.3}] [expr {$f_x2 + 0.3}]
        track [dict get $tracks drain_ref] [expr {$x_drain_ref - 0.3}] [expr {$f_x2 + 0.3}]
        track [dict get $tracks sig_ls] [expr {$f_x1 - 0.3}] [expr {$f_x2 + 0.3}]
        track [dict get $tracks ref_ls] [expr {$f_x1 - 0.3}] [expr {$f_x2 + 0.3}]
    }
    set row0 [dict get $follower_rows 0]
    set row1 [dict get $follower_rows 1]
    riser $x_tia [dict get $row0 tia] [dict get $row1 tia]
    riser $x_vrep [dict get $row0 vrep] [dict get $row1 vrep]

    # join the follower drains to the switches
    track $y_low_a [expr {[cx xsw_sig 0] - 0.3}] [expr {$x_drain_sig + 0.3}]
    track $y_low_b [expr {[cx xsw_ref 0] - 0.3}] [expr {$x_drain_ref + 0.3}]
    trunk $x_drain_sig [dict get $row0 drain_sig] [dict get $row1 drain_sig]
    foreach y [list [dict get $row0 drain_sig] $y_low_a [dict get $row1 drain_sig]] { via2 $x_drain_sig $y }
    trunk $x_drain_ref [dict get $row0 drain_ref] [dict get $row1 drain_ref]
    foreach y [list [dict get $row0 drain_ref] $y_low_b [dict get $row1 drain_ref]] { via2 $x_drain_ref $y }
    set f_top [expr {[dict get $row1 vrep] + 0.2}]

    # Every mirror finger is one unit in one array, in one orientation with its drain on the
    # left, and the array is closed by dummy units on every side (see mirror_roles for the order).
    set cells [mirror_roles $array_rows $array_columns]
    set unit_pitch [expr {[width $unit_l 1] + $unit_gap}]
    set a_x1 $x_left
    set column_x0 [expr {$a_x1 + 0.7 + [width $unit_l 1] / 2}]
    set last_column [expr {$array_columns + 1}]
    set a_x2 [expr {[column_x $last_column] + [width $unit_l 1] / 2 + 0.7}]
    set y_array_avdd [expr {max($y_en_n, $f_top) + 0.8}]
    set a_y1 [expr {$y_array_avdd + 0.6}]

    # place the bottom dummy row
    set names {}
    set top [expr {$a_y1 + 0.8 + 2}]
    for {set c 0} {$c <= $last_column} {incr c} {
        mos_top dummy_bottom_$c $lvt [column_x $c] $top 2 $unit_l 1
        lappend names dummy_bottom_$c
    }
    dummy_row $names $a_x1 $a_x2
    set y_pad [ypad dummy_bottom_0]

    # place each array row over its own tracks
    set row_tracks {}
    set row_pads {}
    for {set i 0} {$i < $array_rows} {incr i} {
        set nets {}
        for {set j 0} {$j < $array_columns} {incr j} {
            set info [dict get $roles [dict get $cells [list $i $j]]]
            dict set nets [dict get $info source] 1
            if {[dict get $info drain] ne "ibn"} { dict set nets [dict get $info drain] 1 }
        }
        set y [expr {$y_pad + 0.35 + 0.4}]
        set tracks [dict create]
        foreach net $array_nets {
            if {[dict exists $nets $net]} {
                dict set tracks $net $y
                set y [expr {$y + 0.8}]
            }
        }
        set top [expr {$y - 0.8 + 3.2}]

        mos_top dummy_${i}_left $lvt [column_x 0] $top 2 $unit_l 1
        set units {}
        for {set j 0} {$j < $array_columns} {incr j} {
            set role [dict get $cells [list $i $j]]
            set info [dict get $roles $role]
            set name "[dict get $info device]_${i}_$j"
            mos_top $name $lvt [column_x [expr {$j + 1}]] $top [dict get $info w] $unit_l 1
            lappend units $name
            if {$role eq "diode"} {
                diode $name
            } else {
                sd $name 0 [dict get $tracks [dict get $info drain]]
            }
            sd $name 1 [dict get $tracks [dict get $info source]]
        }
        mos_top dummy_${i}_right $lvt [column_x $last_column] $top 2 $unit_l 1
        dummy dummy_${i}_left $a_x1
        dummy dummy_${i}_right $a_x2

        # join every gate of the row on metal1 and on the ibn track above it
        set first [lindex $units 0]
        set last [lindex $units end]
        set y_pad [ypad $first]
        set half [expr {$unit_l / 2.0 - 0.02}]
        hline $y_pad [expr {[gx $first 0] - $half}] [expr {[gx $last 0] + $half}]
        track $y_pad [expr {$x_ibn - 0.3}] [expr {[gx $last 0] + 0.3}]
        for {set j 0} {$j < $array_columns - 1} {incr j} {
            via1 [expr {([gx [lindex $units $j] 0] + [gx [lindex $units [expr {$j + 1}]] 0]) / 2}] $y_pad
        }
        set x1 [expr {[cx $first 0] - 0.3}]
        set x2 [expr {[cx $last 1] + 0.3}]
        dict for {net y} $tracks { track $y $x1 $x2 }
        lappend row_tracks $tracks
        lappend row_pads $y_pad
    }

    # place the top dummy row and the ring
    set names {}
    set top [expr {$y_pad + 0.35 + 0.8 + 2}]
    for {set c 0} {$c <= $last_column} {incr c} {
        mos_top dummy_top_$c $lvt [column_x $c] $top 2 $unit_l 1
        lappend names dummy_top_$c
    }
    dummy_row $names $a_x1 $a_x2
    set a_y2 [expr {[ypad dummy_top_0] + 0.85}]
    nwell_ring $a_x1 $a_y1 $a_x2 $a_y2
    foreach t $tap_after { tap_column [expr {([column_x $t] + [column_x [expr {$t + 1}]]) / 2}] $a_y1 $a_y2 }
    track $y_array_avdd [expr {$x_avdd - 0.3}] [expr {$a_x2 + 0.3}]
    ring_tie $a_x1 $a_y1 $y_array_avdd
    ring_tie $a_x2 $a_y1 $y_array_avdd
    riser $x_avdd $y_avdd $y_array_avdd

    # The trunks of the array run on metal3 over the units and take each net down to its header
    # or follower. The source trunks sit right of the last NAND riser, the output trunks over the
    # signal well of the lower follower row.
    set headers {src_bit0 xhdr_bit0 src_bit1 xhdr_bit1 src_bit2 xhdr_bit2 src_bit3 xhdr_bit3
        src_diode xhdr_diode src_base xhdr_base src_sig xhdr_sig}
    set x_trunk [dict create]
    set x [expr {$x_hdr_n + 2.0}]
    dict for {net header} $headers {
        dict set x_trunk $net $x
        set x [expr {$x + 0.8}]
    }
    dict set x_trunk ref_ls [expr {$f_x1 + 8.9}]
    dict set x_trunk sig_ls [expr {$f_x1 + 9.7}]
    set a_top [lindex $row_pads end]
    dict for {net x} $x_trunk {
        if {[dict exists $headers $net]} {
            set header [dict get $headers $net]
            set y_low [dict get $y_source $net]
            track $y_low [expr {min($x, [cx $header 0]) - 0.3}] [expr {max($x, [cx $header [param $header nf]]) + 0.3}]
        } else {
            set y_low [dict get $row0 $net]
            via2 $x [dict get $row1 $net]
        }
        set ys {}
        foreach tracks $row_tracks { if {[dict exists $tracks $net]} { lappend ys [dict get $tracks $net] } }
        trunk $x $y_low [lindex $ys end]
        via2 $x $y_low
        foreach y $ys { via2 $x $y }
    }
    trunk $x_ibn $y_mid $a_top
    via2 $x_ibn $y_mid
    foreach y $row_pads { via2 $x_ibn $y }

    # label the ports in the schematic's order
    pin avdd metal2 [expr {$x_left + 0.6}] $y_avdd
    pin vss metal2 [expr {$x_left + 0.6}] $y_vss
    pin en metal2 [expr {$x_en + 0.6}] $y_en_gate
    pin tia metal2 [expr {$x_tia + 0.6}] [dict get $row0 tia]
    pin vrep metal2 [expr {$x_vrep + 0.6}] [dict get $row0 vrep]
    foreach k {0 1 2 3} { pin dcoc$k metal2 [dict get $risers dcoc$k] $y_dcoc_gate }
    pin sig_ls metal2 [expr {$f_x1 + 0.3}] [dict get $row0 sig_ls]
    pin ref_ls metal2 [expr {$f_x1 + 0.3}] [dict get $row0 ref_ls]
    pin ibn metal2 $x_ibn $y_mid

    return [write_layout dcoc]
}

layout_main dcoc
