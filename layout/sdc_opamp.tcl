# sdc_opamp layout

# size the Miller capacitor xcc as in the schematic
set cc_w 39
set cc_l 39

source layout/primitives.tcl

# tie the gate to a drain contact k inside the device, under the joined gate contacts
proc diode_at {name k} {
    vline [cx $name $k] [ytop $name] [ypad $name]
}

# Finger k of the input pair belongs to drain k / 2, and the drains run A B B A.
proc pair_role {finger} {
    set place [expr {($finger / 2) % 4}]
    return [expr {$place == 0 || $place == 3 ? "a" : "b"}]
}

proc build {} {
    global cc_w cc_l

    load sdc_opamp
    catch {cellname delete (UNNAMED)}
    snap internal

    # set the tracks under the lower row
    set y_vss -1.6
    set y_n_a -2.4
    set y_n_b -3.2
    set y_n_c -4.0
    set y_out -4.8
    set y_comp -5.6

    # set the gate tracks above the lower row
    set y_gate_a 12.0
    set y_gate_b 12.8
    set y_gate_c 13.6

    # set the tracks under the upper row
    set y_out_p 16.6
    set y_stage1_d 17.4
    set y_p_b 18.2
    set y_src 19.0
    set y_avdd 19.8

    # set the gate tracks above the upper row
    set y_p_gate_a 30.0
    set y_p_gate_b 30.8

    set n_ring_bottom -0.7
    set p_bottom 21.0
    set p_ring_bottom 20.4

    # The enable inverter NMOS, the pull-down and the three mirror devices share one ring. The
    # bias diode sits between the output sink and the tail, so that both copies lie beside it.
    set ring_m_x1 0.0
    set x [expr {$ring_m_x1 + 0.7}]
    mos xinv_n sky130_fd_pr__nfet_01v8 [expr {$x + [width 0.5 1] / 2}] 0 0.42 0.5 1
    set x [expr {[right xinv_n] + 0.8}]
    mos xpull sky130_fd_pr__nfet_01v8 [expr {$x + [width 0.5 1] / 2}] 0 0.42 0.5 1
    set x [expr {[right xpull] + 0.8}]
    mos xout_n sky130_fd_pr__nfet_01v8 [expr {$x + [width 2 7] / 2}] 0 4 2 7
    set x [expr {[right xout_n] + 0.8}]
    mos xbias sky130_fd_pr__nfet_01v8 [expr {$x + [width 2 1] / 2}] 0 4 2 1
    set x [expr {[right xbias] + 0.8}]
    mos xtail sky130_fd_pr__nfet_01v8 [expr {$x + [width 2 2] / 2}] 0 4 2 2
    set ring_m_x2 [expr {[right xtail] + 0.7}]
    tied_ptap $ring_m_x1 $n_ring_bottom $ring_m_x2 [expr {[ypad xtail] + 0.85}] $y_vss

    sd xinv_n 0 $y_n_a
    sd xinv_n 1 $y_vss
    gate xinv_n 0 0 $y_gate_c
    sd xpull 0 $y_n_a
    sd xpull 1 $y_vss
    gate xpull 0 0 $y_gate_b
    sd xout_n {0 2 4 6} $y_vss
    sd xout_n {1 3 5 7} $y_out
    gate xout_n 0 6 $y_gate_a
    sd xbias 0 $y_n_a
    sd xbias 1 $y_vss
    gate xbias 0 0 $y_gate_a
    diode xbias
    sd xtail {0 2} $y_vss
    sd xtail 1 $y_n_a
    gate xtail 0 1 $y_gate_a

    # The input pair shares one diffusion of 40 fingers with the tail on every even contact. The
    # drains alternate A B B A along it (A xin_n, B xin_p), so each device has 20 fingers with
    # one centroid in the middle of the row and a gradient moves both alike. A dummy of two
    # fingers closes each end, so that every active finger has a neighbour of the same kind.
    set ring_p_x1 [expr {$ring_m_x2 + 1.5}]
    set x [expr {$ring_p_x1 + 0.7}]
    mos pair_dummy_1 sky130_fd_pr__nfet_01v8 [expr {$x + [width 2 2] / 2}] 0 10 2 2
    set x [expr {[right pair_dummy_1] + 0.63}]
    mos pair sky130_fd_pr__nfet_01v8 [expr {$x + [width 2 40] / 2}] 0 10 2 40
    set x [expr {[right pair] + 0.63}]
    mos pair_dummy_2 sky130_fd_pr__nfet_01v8 [expr {$x + [width 2 2] / 2}] 0 10 2 2
    set ring_p_x2 [expr {[right pair_dummy_2] + 0.7}]
    tied_ptap $ring_p_x1 $n_ring_bottom $ring_p_x2 [expr {[ypad pair] + 0.85}] $y_vss
    dummy pair_dummy_1 $ring_p_x1
    dummy pair_dummy_2 $ring_p_x2

    # take the tail down from the even contacts and each drain to its own track
    for {set k 0} {$k <= 40} {incr k} {
        if {$k % 2 == 0} {
            sd pair $k $y_n_a
        } elseif {[pair_role [expr {$k - 1}]] eq "a"} {
            sd pair $k $y_n_b
        } else {
            sd pair $k $y_n_c
        }
    }

    # join the fingers of each drain group and take them up to inn (A) or inp (B)
    set first 0
    for {set finger 1} {$finger <= 40} {incr finger} {
        if {$finger < 40 && [pair_role $finger] eq [pair_role $first]} { continue }
        set y [expr {[pair_role $first] eq "a" ? $y_gate_a : $y_gate_b}]
        gate pair $first [expr {$finger - 1}] $y
        set first $finger
    }
    set pair_gate_x1 [expr {[gx pair 0] - 0.3}]
    set pair_gate_x2 [expr {[gx pair 39] + 0.3}]
    track $y_gate_a $pair_gate_x1 $pair_gate_x2
    track $y_gate_b [expr {[gx pair 2] - 0.3}] [expr {[gx pair 34] + 0.3}]
    track $y_n_b [expr {[cx pair 1] - 0.3}] [expr {[cx pair 39] + 0.3}]
    track $y_n_c [expr {[cx pair 3] - 0.3}] [expr {[cx pair 37] + 0.3}]

    # run the tail from xtail along the even contacts of the pair
    track $y_n_a [expr {[cx xtail 1] - 0.3}] [expr {[cx pair 40] + 0.3}]
    track $y_vss [expr {$ring_m_x1 - 0.3}] [expr {$ring_p_x2 + 0.3}]

    # join ibp from the pull-down to the bias diode and the mirror gates
    track $y_n_a [expr {[cx xpull 0] - 0.3}] [expr {[cx xbias 0] + 0.3}]
    track $y_gate_a [expr {[gx xout_n 0] - 0.3}] [expr {[gx xtail 0] + 0.3}]

    # place the enable inverter PMOS and the header in one avdd well above the mirror
    set well_a_x1 $ring_m_x1
    set x [expr {$well_a_x1 + 0.7}]
    mos xinv_p sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 1] / 2}] $p_bottom 0.42 0.5 1
    set x [expr {[right xinv_p] + 0.8}]
    mos xhdr sky130_fd_pr__pfet_01v8 [expr {$x + [width 0.5 4] / 2}] $p_bottom 5 0.5 4
    set well_a_x2 [expr {[right xhdr] + 0.7}]
    tied_nwell $well_a_x1 $p_ring_bottom $well_a_x2 [expr {[ypad xhdr] + 0.85}] $y_avdd
    sd xinv_p 0 $y_p_b
    sd xinv_p 1 $y_avdd
    gate xinv_p 0 0 $y_p_gate_b
    sd xhdr {0 2 4} $y_avdd
    sd xhdr {1 3} $y_src
    gate xhdr 0 3 $y_p_gate_a

    # The load fingers run A B B A on one diffusion (A xload_o at the outer drains, B the
    # diode xload_d at the middle one) with the source shared between them, so the mirror
    # has one centroid. A dummy finger closes each end. The output PMOS follows in the same well.
    set well_b_x2 [expr {$ring_p_x2 - 2.5}]
    set well_b_width [expr {0.7 + [width 4 1] + 0.6 + [width 4 4] + 0.6 + [width 4 1] + 0.8 + [width 1 2] + 0.7}]
    set well_b_x1 [expr {$well_b_x2 - $well_b_width}]
    set x [expr {$well_b_x1 + 0.7}]
    mos load_dummy_1 sky130_fd_pr__pfet_01v8_lvt [expr {$x + [width 4 1] / 2}] $p_bottom 2 4 1
    set x [expr {[right load_dummy_1] + 0.6}]
    mos loads sky130_fd_pr__pfet_01v8_lvt [expr {$x + [width 4 4] / 2}] $p_bottom 2 4 4
    set x [expr {[right loads] + 0.6}]
    mos load_dummy_2 sky130_fd_pr__pfet_01v8_lvt [expr {$x + [width 4 1] / 2}] $p_bottom 2 4 1
    set x [expr {[right load_dummy_2] + 0.8}]
    mos xout_p sky130_fd_pr__pfet_01v8_lvt [expr {$x + [width 1 2] / 2}] $p_bottom 7 1 2
    tied_nwell $well_b_x1 $p_ring_bottom $well_b_x2 [expr {[ypad xout_p] + 0.85}] $y_avdd
    dummy load_dummy_1 $well_b_x1
    sd loads {0 4} $y_p_b
    sd loads {1 3} $y_src
    sd loads 2 $y_stage1_d
    gate loads 0 3
    diode_at loads 2
    sd xout_p {0 2} $y_src
    sd xout_p 1 $y_out_p
    gate xout_p 0 1 $y_p_gate_a

    # tie the right dummy to avdd through a contact of its own on the avdd track
    set nf [param load_dummy_2 nf]
    set y [expr {[ybot load_dummy_2] - 0.35}]
    for {set k 0} {$k <= $nf} {incr k} { vline [cx load_dummy_2 $k] $y [ybot load_dummy_2] }
    hline $y [cx load_dummy_2 0] [cx load_dummy_2 $nf]
    vline [cx load_dummy_2 $nf] $y_avdd $y
    via1 [cx load_dummy_2 $nf] $y_avdd
    set half [expr {[param load_dummy_2 l] / 2.0 - 0.02}]
    hline [ypad load_dummy_2] [expr {[gx load_dummy_2 0] - $half}] [expr {[cx load_dummy_2 $nf] + 0.115}]
    vline [cx load_dummy_2 $nf] [ytop load_dummy_2] [ypad load_dummy_2]

    # run avdd and src along the upper row
    track $y_avdd [expr {$well_a_x1 - 0.3}] [expr {$well_b_x2 + 0.3}]
    track $y_src [expr {[cx xhdr 1] - 0.3}] [expr {[cx xout_p 2] + 0.3}]

    # join the pair drains to the load drains
    set x_stage1_d [expr {$well_b_x1 - 1.1}]
    set x_stage1 [expr {$well_b_x1 - 1.9}]
    riser $x_stage1_d $y_n_b $y_stage1_d
    riser $x_stage1 $y_n_c $y_p_b
    track $y_stage1_d [expr {$x_stage1_d - 0.3}] [expr {[cx loads 2] + 0.3}]

    # take stage1 to the output gate and to the zero resistor
    set x_stage1_gate [expr {$well_b_x2 + 1.1}]
    riser $x_stage1_gate $y_p_b $y_p_gate_a
    track $y_p_gate_a [expr {[gx xout_p 0] - 0.3}] [expr {$x_stage1_gate + 0.3}]

    # place the zero resistor right of the pair
    set x_rz [expr {$ring_p_x2 + 3.0}]
    box [um $x_rz] 0 [um $x_rz] 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrz l 6 guard 0
    lassign [place xrz [expr {$x_rz - 0.175}] 0.5] rz_x1 rz_y1 rz_x2 rz_y2
    set y_rz_top [expr {$rz_y2 - 1.0}]
    set y_rz_bottom [expr {$rz_y1 + 1.0}]
    vline $x_rz $y_rz_top $y_p_b
    via1 $x_rz $y_p_b
    track $y_p_b [expr {$x_stage1 - 0.3}] [expr {$x_rz + 0.3}]
    vline $x_rz $y_comp $y_rz_bottom
    via1 $x_rz $y_comp

    # take out from the output PMOS down to the sink track
    set x_out [expr {$ring_p_x2 + 1.3}]
    riser $x_out $y_out $y_out_p
    track $y_out_p [expr {[cx xout_p 1] - 0.3}] [expr {$x_out + 0.3}]

    # place the Miller capacitor, top plate on comp and bottom plate on out
    set cap_x1 [expr {$x_rz + 2.5}]
    lassign [mim xcc $cc_w $cc_l $cap_x1 0] cap_x1 cap_y1 cap_x2 cap_y2
    # The top plate is reached inside the capacitor's own width, so a smaller xcc still draws.
    set x_cc_out [expr {$cap_x1 + 2.0}]
    set x_cc_comp [expr {$cap_x1 + 0.2 + min(6.0, $cc_w - 1.0)}]
    bottom_plate $x_cc_out $y_out $cap_y1
    top_plate $x_cc_comp $y_comp $cap_y1
    track $y_out [expr {[cx xout_n 1] - 0.3}] [expr {$x_cc_out + 0.3}]
    track $y_comp [expr {$x_rz - 0.3}] [expr {$x_cc_comp + 0.3}]

    # join en and en_n of the two inverters, the pull-down and the header on the left
    set x_en [expr {$ring_m_x1 - 1.4}]
    set x_en_n [expr {$ring_m_x1 - 0.6}]
    track $y_gate_c [expr {$x_en - 0.3}] [expr {[gx xinv_n 0] + 0.3}]
    track $y_p_gate_b [expr {$x_en - 0.3}] [expr {[gx xinv_p 0] + 0.3}]
    riser $x_en $y_gate_c $y_p_gate_b
    track $y_n_a [expr {$x_en_n - 0.3}] [expr {[cx xinv_n 0] + 0.3}]
    track $y_gate_b [expr {$x_en_n - 0.3}] [expr {[gx xpull 0] + 0.3}]
    track $y_p_b [expr {$x_en_n - 0.3}] [expr {[cx xinv_p 0] + 0.3}]
    track $y_p_gate_a [expr {$x_en_n - 0.3}] [expr {[gx xhdr 3] + 0.3}]
    trunk $x_en_n $y_n_a $y_p_gate_a
    foreach y [list $y_n_a $y_gate_b $y_p_b $y_p_gate_a] { via2 $x_en_n $y }

    # label the ports in the schematic's order
    pin avdd metal2 [expr {$well_a_x1 + 1.0}] $y_avdd
    pin vss metal2 [expr {$ring_m_x1 + 1.0}] $y_vss
    pin en metal2 [expr {$x_en + 0.6}] $y_gate_c
    pin inp metal2 [expr {[gx pair 2] + 0.5}] $y_gate_b
    pin inn metal2 [expr {[gx pair 0] + 0.5}] $y_gate_a
    pin out metal2 [expr {$x_out - 1.0}] $y_out
    pin ibp metal2 [expr {[gx xout_n 0] + 0.5}] $y_gate_a

    return [write_layout sdc_opamp]
}

layout_main sdc_opamp
