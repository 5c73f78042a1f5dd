# Layout primitives

# draw in um on the 5 nm grid

proc grid {value} { return [expr {round($value * 200.0)}] }
proc um {value} { return "[grid $value]i" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centered {x y width height} {
    box [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
}

proc via1 {x y} { centered $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { centered $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centered $x $y 0.32 0.32; sky130::via3_draw }

proc track {y x1 x2} { rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }
proc trunk {x y1 y2} { rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# join two metal2 tracks at x with a metal3 trunk
proc riser {x y1 y2} {
    trunk $x $y1 $y2
    via2 $x $y1
    via2 $x $y2
}
proc vline {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc hline {y x1 x2} { rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }

# Place a generated MOS with its diffusion centred on cx and its lower edge on bottom.
# Gate contacts are on top only, so that every source and drain leaves downwards.
proc mos {name type cx bottom w l nf} {
    global device
    box 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0
    select cell $name
    set bounds [box values]
    set pmos [string match *pfet* $type]

    # The cell's box reaches 0.13 um below the diffusion (poly end), and a PMOS's a further
    # 0.18 um (its n-well).
    set ox [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set oy [expr {[lindex $bounds 1] + [grid [expr {$pmos ? 0.31 : 0.13}]]}]
    move [expr {[grid $cx] - $ox}]i [expr {[grid $bottom] - $oy}]i
    select clear
    set cy [expr {$bottom + $w / 2.0}]
    set pad [expr {$pmos ? 0.32 : 0.275}]
    dict set device $name [dict create cx $cx cy $cy w $w l $l nf $nf pitch [expr {$l + 0.29}] pad $pad]
}

proc param {name key} { global device; return [dict get $device $name $key] }
proc width {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }
proc cx {name k} { return [expr {[param $name cx] + ($k - [param $name nf] / 2.0) * [param $name pitch]}] }
proc gx {name k} { return [expr {[param $name cx] + ($k + 0.5 - [param $name nf] / 2.0) * [param $name pitch]}] }
proc ybot {name} { return [expr {[param $name cy] - [param $name w] / 2.0}] }
proc ytop {name} { return [expr {[param $name cy] + [param $name w] / 2.0}] }
proc ypad {name} { return [expr {[ytop $name] + [param $name pad]}] }
proc right {name} { return [expr {[cx $name [param $name nf]] + 0.145}] }

# take diffusion contacts down to the metal2 track at y
proc sd {name contacts y} {
    foreach k $contacts {
        set x [cx $name $k]
        vline $x $y [ybot $name]
        via1 $x $y
    }
}

# join the gate contacts of fingers k1 to k2, then go up to the track at y
proc gate {name k1 k2 {y ""} {finger ""}} {
    set yp [ypad $name]
    set half [expr {[param $name l] / 2.0 - 0.02}]
    hline $yp [expr {[gx $name $k1] - $half}] [expr {[gx $name $k2] + $half}]
    if {$y ne ""} {
        if {$finger eq ""} { set finger $k1 }
        set x [gx $name $finger]
        vline $x $yp $y
        via1 $x $y
    }
}

# tie the gate to drain contact 0
proc diode {name} {
    set x [cx $name 0]
    set yp [ypad $name]
    hline $yp [expr {$x - 0.115}] [gx $name 0]
    vline $x [ytop $name] $yp
}

# short a dummy to the ring side at x_ring
proc dummy {name x_ring} {
    set y [expr {[ybot $name] - 0.35}]
    set nf [param $name nf]
    for {set k 0} {$k <= $nf} {incr k} { vline [cx $name $k] $y [ybot $name] }
    hline $y $x_ring [cx $name [expr {$x_ring < [cx $name 0] ? $nf : 0}]]
    set half [expr {[param $name l] / 2.0 - 0.02}]
    if {$x_ring < [cx $name 0]} {
        hline [ypad $name] $x_ring [expr {[gx $name [expr {$nf - 1}]] + $half}]
    } else {
        hline [ypad $name] [expr {[gx $name 0] - $half}] $x_ring
    }
}

# draw a ring of taps with the kit's procedures, with metal1 on both sides
proc ring_sides {x1 y1 x2 y2} {
    foreach x [list $x1 $x2] {
        box [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.3}]]
        sky130::mcon_draw
    }
}
proc nwell_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::nwell_draw
    ring_sides $x1 $y1 $x2 $y2
}
proc ptap_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
    ring_sides $x1 $y1 $x2 $y2
}

# take a ring side down to the track at y
proc ring_tie {x y_ring y} {
    vline $x $y [expr {$y_ring + 0.6}]
    via1 $x $y
}

# draw an n-well ring and tie both of its sides to the track at y
proc tied_nwell {x1 y1 x2 y2 y} {
    nwell_ring $x1 $y1 $x2 $y2
    ring_tie $x1 $y1 $y
    ring_tie $x2 $y1 $y
}

# draw a ring of p taps and tie both of its sides to the track at y
proc tied_ptap {x1 y1 x2 y2 y} {
    ptap_ring $x1 $y1 $x2 $y2
    ring_tie $x1 $y1 $y
    ring_tie $x2 $y1 $y
}

# take a MIM top plate down to a metal2 line: metal4, via3, metal3, via2
proc top_plate {x y_line cap_y1} {
    rect m4 [expr {$x - 0.5}] [expr {$y_line + 0.8}] [expr {$x + 0.5}] [expr {$cap_y1 + 1.0}]
    via3 $x [expr {$y_line + 1.0}]
    trunk $x $y_line [expr {$y_line + 1.2}]
    via2 $x $y_line
}

# take a MIM bottom plate down to a metal2 line
proc bottom_plate {x y_line cap_y1} {
    trunk $x $y_line [expr {$cap_y1 + 0.5}]
    via2 $x $y_line
}

# label a port on metal
proc pin {name layer x y} {
    centered $x $y 0.3 0.3
    label $name c $layer
    port make
}

# Place a generated cell with the lower left corner of its box at x, y and return the box in um.
proc place {name x y} {
    select cell $name
    set bounds [box values]
    move [expr {[grid $x] - [lindex $bounds 0]}]i [expr {[grid $y] - [lindex $bounds 1]}]i
    select cell $name
    set bounds [box values]
    select clear
    set box {}
    foreach value $bounds { lappend box [expr {$value / 200.0}] }
    return $box
}

# place a MIM from the kit's generator at x, y; the sides may exceed the generator's 30 um clamp
proc mim {name w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax [expr {max($w, 30)}] lmax [expr {max($l, 30)}]
    return [place $name $x $y]
}

# Write build/layout/CELL.gds and its .mag views into build/layout/CELL, then check the top cell
# and return the DRC error count.
proc write_layout {cell} {
    select top cell
    set root [pwd]
    file mkdir build/layout/$cell
    cd build/layout
    gds write $cell.gds
    cd $cell
    writeall force
    cd $root

    # Check with the full rules, as sign-off does, because the default style leaves out latch-up
    # spacing. Switch only after writing, since a change of style drops the poly resistor marker.
    drc style drc(full)
    drc check
    drc catchup
    return [drc list count total]
}

# Run the procedure build of a layout script and stop Magic with a clear verdict.
proc layout_main {cell} {
    if {[catch {build} result]} {
        puts stderr "$cell layout: $result"
        exit 1
    }
    if {$result != 0} {
        puts stderr "$cell layout: $result DRC errors"
        foreach item [drc listall why] { puts stderr $item }
        exit 2
    }
    puts "$cell layout: DRC clean"
    quit -noprompt
}
