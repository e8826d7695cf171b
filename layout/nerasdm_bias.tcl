# nerasdm bias layout

source [file join [file dirname [info script]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Place a MOSFET and keep its source, drain and gate metal1 as NAME.s, NAME.d and NAME.g
# The left diffusion contact is taken as the source.
proc mos {name model x y w l {gate top}} {
    global term
    set top [expr {$gate eq "top"}]
    set placed [generate $name $model $x $y [list w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]]
    set contact [expr {[dict exists $placed ndiffc] ? "ndiffc" : "pdiffc"}]
    lassign [dict get $placed $contact] source drain
    foreach key {s d} rect [list $source $drain] {
        lassign $rect a b c e
        set term($name.$key) [list [expr {$a - 0.03}] [expr {$b - 0.06}] [expr {$c + 0.03}] [expr {$e + 0.06}]]
    }
    lassign [lindex [dict get $placed polycont] 0] a b c e
    set term($name.g) [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$e + 0.03}]]
}

# Place a resistor segment and keep its end pads as NAME.bottom and NAME.top
proc segment {name x y length} {
    global term
    set placed [generate $name sky130_fd_pr__res_high_po_0p35 $x $y [list l $length nx 1 guard 0]]
    lassign [lsort -real -index 1 [dict get $placed viali]] bottom top
    foreach key {bottom top} rect [list $bottom $top] {
        lassign $rect a b c e
        set term($name.$key) [list [expr {$a - 0.03}] [expr {$b - 0.06}] [expr {$c + 0.03}] [expr {$e + 0.06}]]
    }
}

proc centre_x {terminal} {
    global term
    lassign $term($terminal) a - c
    return [expr {($a + $c) / 2.0}]
}

proc centre_y {terminal} {
    global term
    lassign $term($terminal) - b - e
    return [expr {($b + $e) / 2.0}]
}

# Run metal1 from a terminal to a metal2 track at y, with a via there
proc drop {terminal y} {
    global term
    lassign $term($terminal) a b c e
    set x [expr {($a + $c) / 2.0}]
    set half [expr {$c - $a > 0.5 ? 0.13 : ($c - $a) / 2.0}]
    paint_box metal1 [expr {$x - $half}] [expr {min($b, $y - 0.16)}] [expr {$x + $half}] [expr {max($e, $y + 0.16)}]
    via_at via1 $x $y 0.26 0.32
}

# Extend a terminal's metal1 to a metal1 rail at y
proc reach {terminal y} {
    global term
    lassign $term($terminal) a b c e
    paint_box metal1 $a [expr {min($b, $y)}] $c [expr {max($e, $y)}]
}

# Draw a metal2 track at y from x1 to x2
proc track {y x1 x2 {width 0.4}} {
    paint_box metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# Drop the terminals to a track at y and run it over them and the listed columns
proc run_track {y terminals columns {width 0.4}} {
    set xs $columns
    foreach terminal $terminals {
        drop $terminal $y
        lappend xs [centre_x $terminal]
    }
    track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $width
}

# Run a metal3 riser at x through the listed tracks, with a via2 on each
proc riser {x args} {
    set ys [lsort -real $args]
    paint_box metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys { via_at via2 $x $y 0.4 }
}

# Run a metal1 jumper at x through the listed tracks, with a via1 on each
# A jumper passes between two devices of a row, so it is kept to the minimum width.
proc jumper {x args} {
    set ys [lsort -real $args]
    paint_box metal1 [expr {$x - 0.115}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.115}] [expr {[lindex $ys end] + 0.16}]
    foreach y $ys { via_at via1 $x $y 0.26 0.32 }
}

# Join a P gate to the N gate above it
proc join_gates {lower upper} {
    global term
    set x [centre_x $lower.g]
    lassign $term($lower.g) - b
    lassign $term($upper.g) - - - e
    paint_box metal1 [expr {$x - 0.13}] $b [expr {$x + 0.13}] $e
}

# Join two neighbouring diffusion contacts on metal1
proc link {left right} {
    global term
    lassign $term($left) a b - e
    lassign $term($right) - b2 c e2
    paint_box metal1 $a [expr {max($b, $b2)}] $c [expr {min($e, $e2)}]
}

# Join a tap stripe to a metal1 wire that crosses it
proc tap_contact {x y} { via_at viali $x $y 0.17 0.17 }

proc draw {} {
    global nfet pfet term

    # Set the outline, in um
    set width 44.4
    set height 77.8

    # Set the columns of the supply rails under the stripes and of the spines beside them
    set x_vss 1.0
    set x_vdd 3.2
    set x_gate_n 4.35
    set x_gate_p 5.15

    # Set the columns of the long risers: the PD pins up to the line switches, the IBCMP lines down to their ports
    set x_pd2 8.44
    set x_ibcmp2 10.455
    set x_pd1 14.0
    set x_ibcmp1 26.0

    # Stack the logic band: P drains at the bottom, gates in the middle, N drains at the top
    set y_vdd 1.9
    set y_pd_via 2.05
    set y_p_track 3.5
    set y_ntap 6.7
    set y_p 7.29
    set y_n 16.0
    set y_ptap 17.8
    set y_n_track 21.0
    set y_en 23.0
    set y_vss 23.8

    # Place the logic in columns, each a P device under an N device, x at the diffusion's left edge
    # Channel 2's ready delay is on the left, the shared logic in the middle and channel 1's ready delay on the right.
    set columns {
        5.8  {Men2b_p 1.68 1}       {Men2b_n 0.84 1}        1
        7.8  {Men2a_p 0.42 1}       {Men2a_n 0.42 1}        1
        9.8  {Mdelay2_sw 0.84 1}    {Mdelay2_reset 0.42 1}  1
        11.8 {Mdelay2_p 2 2}        {Mdelay2_hold 0.42 1}   0
        14.8 {Mpd_nand_p2 0.84 1}   {Mpd_nand_n2 0.84 1}    1
        16.8 {Mpd_nand_p1 0.84 1}   {Mpd_nand_n1 0.84 1}    1
        18.8 {Mpd_p 0.84 1}         {Mpd_n 0.42 1}          1
        20.8 {Menp 0.84 1}          {Menn 0.42 1}           1
        22.8 {Mnor_pd 0.84 1}       {Mnor_pd_n 0.42 1}      1
        24.8 {Mnor_det 0.84 1}      {Mnor_det_n 0.42 1}     1
        26.8 {Mclamp_p 0.42 1}      {Mclamp_n 0.42 1}       0
        29.0 {Msense_p 2 2}         {Msense_n 1 2}          0
        32.2 {}                     {Msense_reset 0.42 1}   0
        34.2 {Mdelay1_p 2 2}        {Mdelay1_hold 0.42 1}   0
        37.2 {Mdelay1_sw 0.84 1}    {Mdelay1_reset 0.42 1}  1
        39.5 {Men1a_p 0.42 1}       {Men1a_n 0.42 1}        1
        41.8 {Men1b_p 1.68 1}       {Men1b_n 0.84 1}        1
    }
    foreach {x p n joined} $columns {
        if {$p ne ""} {
            lassign $p name w l
            mos $name $pfet [expr {$x - 0.18}] $y_p $w $l top
        }
        lassign $n name w l
        mos $name $nfet $x $y_n $w $l bottom
        if {$joined} { join_gates [lindex $p 0] $name }
    }
    stripe nsubdiff 5.6 43.6 $y_ntap
    paint_box nwell 5.3 [expr {$y_ntap - 0.3}] 43.9 10.1
    stripe psubdiff 5.6 43.6 $y_ptap

    # Lay the logic's supply rails and tie them to the rails under the stripes
    paint_box metal1 2.9 [expr {$y_vdd - 0.3}] 43.7 [expr {$y_vdd + 0.3}]
    stack $x_vdd $y_vdd metal3
    paint_box metal1 0.4 [expr {$y_vss - 0.3}] 43.7 [expr {$y_vss + 0.3}]
    stack $x_vss $y_vss metal3

    # Bring the sources to the rails, tying each tap where a source wire crosses it
    foreach terminal {
        Men2b_p.d Men2a_p.d Mdelay2_p.d Mpd_nand_p2.s Mpd_nand_p1.d Mpd_p.s Menp.s Mnor_pd.s Mclamp_p.s
        Msense_p.s Mdelay1_p.s Men1a_p.s Men1b_p.s
    } {
        reach $terminal $y_vdd
        tap_contact [centre_x $terminal] [expr {$y_ntap + 0.25}]
    }
    foreach terminal {
        Men2b_n.d Men2a_n.d Mdelay2_reset.d Mdelay2_hold.d Mpd_nand_n2.s Mpd_n.s Menn.s Mnor_pd_n.s
        Mnor_det_n.s Mclamp_n.s Msense_n.s Msense_reset.d Mdelay1_hold.s Mdelay1_reset.d Men1a_n.s Men1b_n.s
    } {
        reach $terminal $y_vss
        tap_contact [centre_x $terminal] [expr {$y_ptap + 0.25}]
    }

    # Join the neighbours that share a node: delay2_src, nor_mid, delay1_src and the NAND's stack
    link Mdelay2_sw.d Mdelay2_p.s
    link Mnor_pd.d Mnor_det.s
    link Mdelay1_p.d Mdelay1_sw.s
    link Mpd_nand_n2.d Mpd_nand_n1.s

    # Set the riser columns of the nets that cross the band
    set risers {EN2 5.945 delay2_n 7.25 delay2 9.4 pd_b 17.6 PD 20.9 en 22.85 kick 23.6}

    # Set the jumper columns, in gaps between columns, for the nets whose drains sit under channel 1's capacitor
    set jumpers {gate_p 28.69 gate_n 28.69 sense 31.89 delay1 39.14 delay1_n 41.44 EN1 43.9}

    # Wire the P drains on the one track below the row
    foreach {net terminals} {
        EN2 {Men2b_p.s} delay2_n {Men2a_p.s} delay2 {Mdelay2_sw.s} pd_b {Mpd_nand_p2.d Mpd_nand_p1.s}
        PD {Mpd_p.d} en {Menp.d} kick {Mnor_det.d} gate_p {Mclamp_p.d} sense {Msense_p.d}
        delay1 {Mdelay1_sw.d} delay1_n {Men1a_p.d} EN1 {Men1b_p.d}
    } {
        set columns {}
        if {[dict exists $risers $net]} { lappend columns [dict get $risers $net] }
        if {[dict exists $jumpers $net]} { lappend columns [dict get $jumpers $net] }
        run_track $y_p_track $terminals $columns
    }

    # Wire the N drains on the track above the row
    foreach {net terminals} {
        delay2_n {Men2a_n.s} delay2 {Mdelay2_reset.s Mdelay2_hold.s} pd_b {Mpd_nand_n1.d} PD {Mpd_n.d}
        en {Menn.d} kick {Mnor_pd_n.d Mnor_det_n.d} gate_n {Mclamp_n.d} sense {Msense_n.d Msense_reset.s}
        delay1 {Mdelay1_hold.d Mdelay1_reset.s} delay1_n {Men1a_n.d}
    } {
        set columns {}
        if {[dict exists $risers $net]} { lappend columns [dict get $risers $net] }
        if {[dict exists $jumpers $net]} { lappend columns [dict get $jumpers $net] }
        run_track $y_n_track $terminals $columns
    }

    # Run the outputs out to the edges, EN2 to the left and EN1 to the right
    run_track $y_en {Men2b_n.s} {0.15 5.945} 0.5
    run_track $y_en {Men1b_n.d} [list 43.9 [expr {$width - 0.15}]] 0.5
    pin EN2 metal2 0 [expr {$y_en - 0.25}] 1.2 [expr {$y_en + 0.25}]
    pin EN1 metal2 [expr {$width - 1.2}] [expr {$y_en - 0.25}] $width [expr {$y_en + 0.25}]

    # Wire the gates by row, the P gate of a joined pair standing for both
    # A P gate is always on a lower row than the N gate above it, so that their drops never meet.
    set gate_columns [dict merge $risers [list gate_p [list $x_gate_p 28.69] gate_n [list $x_gate_n 28.69] \
        PD2 $x_pd2 PD1 $x_pd1 sense 31.89]]
    foreach {y wires} {
        10.6 {gate_p {Mdelay2_p.g Msense_p.g Mdelay1_p.g}}
        11.3 {delay2_n {Men2b_p.g} delay2 {Men2a_p.g} pd_b {Mpd_p.g} en {Mclamp_p.g}}
        12.0 {PD2 {Mdelay2_sw.g Mpd_nand_p2.g} sense {Mnor_det.g}}
        12.7 {PD {Menp.g Mnor_pd.g Mclamp_n.g Msense_reset.g}}
        13.4 {PD1 {Mpd_nand_p1.g Mdelay1_sw.g}}
        14.1 {kick {Mdelay2_hold.g Mdelay1_hold.g}}
        14.8 {gate_n {Msense_n.g}}
    } {
        foreach {net terminals} $wires {
            run_track $y $terminals [dict get $gate_columns $net]
            dict set gate_rows $net $y
        }
    }

    # Draw the band's risers
    riser 5.945 $y_p_track $y_en
    riser 7.25 $y_p_track [dict get $gate_rows delay2_n] $y_n_track
    riser 17.6 $y_p_track [dict get $gate_rows pd_b] $y_n_track
    riser 20.9 $y_p_track [dict get $gate_rows PD] $y_n_track
    riser 22.85 $y_p_track [dict get $gate_rows en] $y_n_track

    # Draw the jumpers, gate_p below the gate rows and gate_n above them in one column
    jumper 28.69 $y_p_track [dict get $gate_rows gate_p]
    jumper 28.69 [dict get $gate_rows gate_n] $y_n_track
    jumper 31.89 $y_p_track [dict get $gate_rows sense] $y_n_track
    jumper 39.14 $y_p_track $y_n_track
    jumper 41.44 $y_p_track $y_n_track
    jumper 43.9 $y_p_track $y_en

    # Join the delay1 and delay1_n jumpers to the gates of the next inverter across the gate rows
    set y_across [dict get $gate_rows sense]
    foreach {x gate} {39.14 Men1a_p.g 41.44 Men1b_p.g} {
        paint_box metal1 [expr {$x - 0.115}] [expr {$y_across - 0.13}] [expr {[centre_x $gate] + 0.13}] [expr {$y_across + 0.13}]
    }

    # Place channel 1's delay capacitor over channel 1's logic, plate down from its N track
    set x_cap 28.2
    set y_delay1 2.5
    set delay_length 16
    generate Cdelay1 sky130_fd_pr__cap_mim_m3_1 $x_cap $y_delay1 [list w 14 l $delay_length]
    via_at via2 38.8 $y_n_track 0.4
    via_at via3 38.8 $y_n_track 0.5
    paint_box metal4 38.5 [expr {$y_delay1 + 14.0}] 39.1 [expr {$y_n_track + 0.3}]

    # Place the detector's hold capacitor between the delay capacitors, top plate on the sense track
    set x_hold 33.0
    set y_hold 20.3
    generate Csense sky130_fd_pr__cap_mim_m3_1 $x_hold $y_hold {w 2 l 2}
    via_at via2 31.435 $y_n_track 0.4
    via_at via3 31.435 $y_n_track 0.5
    paint_box metal4 31.135 [expr {$y_n_track - 0.3}] [expr {$x_hold + 1.2}] [expr {$y_n_track + 0.3}]

    # Place the start-up injector under the ratio array, gate on a jog from the kick riser
    set y_kick 24.6
    mos Mkick $nfet 4.4 $y_kick 0.42 12 bottom
    set y_gate [centre_y Mkick.g]
    via_at via1 16.3 $y_gate 0.26 0.32
    track $y_gate 16.15 23.75
    riser 23.6 $y_p_track [dict get $gate_rows kick] $y_n_track $y_gate
    set y_source [centre_y Mkick.s]
    via_at via1 [centre_x Mkick.s] $y_source 0.26 0.32
    track $y_source [expr {$x_gate_n - 0.2}] [expr {[centre_x Mkick.s] + 0.15}]
    set y_kick_drain 26.0
    drop Mkick.d $y_kick_drain
    track $y_kick_drain [expr {$x_gate_p - 0.2}] [expr {[centre_x Mkick.d] + 0.15}]

    # Place the ratio array, eight 8/2 units round the diode unit, common centroid
    set x_degen 15.6
    set degen_ys {}
    foreach y {27.6 37.4 47.2} names {
        {Mratio_n1 Mratio_n2 Mratio_n3} {Mratio_n4 Mdiode_n Mratio_n5} {Mratio_n6 Mratio_n7 Mratio_n8}
    } {
        foreach x {5.2 8.4 11.6} name $names { mos $name $nfet $x $y 8 2 top }

        # Join sources on degen and drains on gate_p, one track each a row
        set y_degen [expr {$y + 1.5}]
        set y_drain [expr {$y + 3.0}]
        foreach name $names {
            if {$name eq "Mdiode_n"} continue
            via_at via1 [centre_x $name.s] $y_degen 0.26 0.32
            via_at via1 [centre_x $name.d] $y_drain 0.26 0.32
        }
        track $y_degen [expr {[centre_x [lindex $names 0].s] - 0.15}] [expr {$x_degen + 0.2}]
        track $y_drain [expr {$x_gate_p - 0.2}] [expr {[centre_x [lindex $names end].d] + 0.15}]
        lappend degen_ys $y_degen
        lappend gate_p_ys $y_drain

        # Join the row's gates to the gate_n spine
        lassign $term([lindex $names end].g) - b c e
        paint_box metal1 [expr {$x_gate_n - 0.2}] $b $c $e
        stack $x_gate_n [expr {($b + $e) / 2.0}] metal3
        lappend gate_n_ys [expr {($b + $e) / 2.0}]
    }

    # Tie the diode's drain to its gate bar and its source to the VSS rail
    lassign $term(Mdiode_n.d) a - c e
    paint_box metal1 $a $e $c [expr {$e + 0.3}]
    set y_diode_vss [expr {37.4 + 4.5}]
    via_at via1 [centre_x Mdiode_n.s] $y_diode_vss 0.26 0.32
    track $y_diode_vss [expr {$x_vss - 0.2}] [expr {[centre_x Mdiode_n.s] + 0.15}]
    via_at via2 $x_vss $y_diode_vss 0.4

    # Ring the array with a tap, tied to the diode's VSS track
    stripe psubdiff 4.4 15.0 26.8
    stripe psubdiff 4.4 15.0 56.1
    paint_box psubdiff 4.4 26.8 4.9 56.6
    paint_box psubdiffcont 4.565 27.4 4.735 56.0
    paint_box locali 4.485 26.9 4.815 56.5
    paint_box psubdiff 14.5 26.8 15.0 56.6
    paint_box psubdiffcont 14.665 27.4 14.835 56.0
    paint_box locali 14.585 26.9 14.915 56.5
    tap_contact 4.65 $y_diode_vss
    paint_box metal1 4.52 [expr {$y_diode_vss - 0.16}] 4.78 [expr {$y_diode_vss + 0.16}]
    via_at via1 4.65 $y_diode_vss 0.26 0.32

    # Fold the resistor in eight segments between dummies, joined end to end
    set segment_length 32.14
    set y_res 26.8
    foreach index {0 1 2 3 4 5 6 7 8 9} {
        segment R$index [expr {17.4 + $index}] $y_res $segment_length
    }
    foreach {left right end} {1 2 top 2 3 bottom 3 4 top 4 5 bottom 5 6 top 6 7 bottom 7 8 top} {
        lassign $term(R$left.$end) a b
        lassign $term(R$right.$end) - - c
        set y [expr {$end eq "top" ? $b + 1.0 : $b + 0.7}]
        paint_box metal1 $a [expr {$y - 0.2}] $c [expr {$y + 0.2}]
    }

    # Take the string's degen end to the riser from the array
    set y_degen_end [expr {[centre_y R1.bottom] + 0.5}]
    via_at via1 [centre_x R1.bottom] $y_degen_end 0.26 0.32
    track $y_degen_end [expr {$x_degen - 0.2}] [expr {[centre_x R1.bottom] + 0.15}]
    riser $x_degen $y_degen_end {*}$degen_ys

    # Take the VSS end and the shorted dummies down to the logic's VSS rail
    reach R8.bottom $y_vss
    foreach dummy {R0 R9} {
        lassign $term($dummy.bottom) a b c
        lassign $term($dummy.top) - - - e
        paint_box metal1 $a $b $c $e
        reach $dummy.bottom $y_vss
    }

    # Place channel 2's delay capacitor above channel 1's, its plate on a jog from the delay2 riser
    set y_delay2 26.8
    set y_jog 25.4
    generate Cdelay2 sky130_fd_pr__cap_mim_m3_1 $x_cap $y_delay2 [list w 14 l $delay_length]
    riser 9.4 $y_p_track [dict get $gate_rows delay2] $y_n_track $y_jog
    track $y_jog 9.2 26.95
    set x_plate2 26.75
    set y_plate2 [expr {$y_delay2 + 7.2}]
    riser $x_plate2 $y_jog
    paint_box metal3 [expr {$x_plate2 - 0.2}] $y_jog [expr {$x_plate2 + 0.2}] $y_plate2
    via_at via3 $x_plate2 $y_plate2 0.5
    paint_box metal4 [expr {$x_plate2 - 0.3}] [expr {$y_plate2 - 0.4}] [expr {$x_cap + 3.0}] [expr {$y_plate2 + 0.4}]

    # Tie the bottom plates of the capacitors to the VSS rail on one strap
    paint_box metal3 35.8 [expr {$y_delay1 + $delay_length}] 36.6 [expr {$y_delay2 + 0.5}]
    stack 36.2 $y_vss metal3

    # Place the PMOS row, outputs mirrored about the mirror and diode units, a dummy at each end
    set y_row 63.8
    set order {Mdummy_l Mout_ota_a Mout_cmp_a Mout_ota2_a Mout_cmp2_a Mmirror_p Mdiode_p
        Mout_cmp2_b Mout_ota2_b Mout_cmp_b Mout_ota_b Mdummy_r}
    foreach name $order index {0 1 2 3 4 5 6 7 8 9 10 11} {
        mos $name $pfet [expr {4.6 + 3.0 * $index}] $y_row 8 2 top
    }

    # Stack the output tracks, channel 1's above the IBOTA ports' height
    # Metal3 must keep 1.2 um from a MIM bottom plate, so channel 1's risers start no lower than 66 um over the
    # decoupling capacitor, and no track that reaches past a line switch lies at the ports' height.
    set out_tracks {}
    foreach net {VDD ota2 ota1 cmp1 gate_n cmp2} offset {1.0 2.0 3.0 4.0 5.0 7.0} {
        dict set out_tracks $net [expr {$y_row + $offset}]
    }
    set drains {
        ota1 {Mout_ota_a Mout_ota_b} cmp1 {Mout_cmp_a Mout_cmp_b} ota2 {Mout_ota2_a Mout_ota2_b}
        cmp2 {Mout_cmp2_a Mout_cmp2_b} gate_n {Mmirror_p}
    }
    dict for {net names} $drains {
        set y [dict get $out_tracks $net]
        foreach name $names { via_at via1 [centre_x $name.d] $y 0.26 0.32 }
    }
    foreach name $order {
        via_at via1 [centre_x $name.s] [dict get $out_tracks VDD] 0.26 0.32
    }
    foreach name {Mdummy_l Mdummy_r} {
        via_at via1 [centre_x $name.d] [dict get $out_tracks VDD] 0.26 0.32
    }

    # Place the line switches over the row's tap, channel 2 on the left and channel 1 on the right
    # Each IBOTA line has its clamp right above its switch, the two gates joined on metal1.
    set y_switch 73.7
    set y_clamp 75.6
    foreach {name x} {Mline_ota2 6.1 Mline_cmp2 8.84 Mline_cmp1 38.26 Mline_ota1 41.0} {
        mos $name $pfet $x $y_switch 0.84 1 top
    }
    foreach {name x} {Mclamp_ota2 6.28 Mclamp_ota1 41.18} {
        mos $name $nfet $x $y_clamp 0.42 1 bottom
    }
    foreach {switch clamp} {Mline_ota2 Mclamp_ota2 Mline_ota1 Mclamp_ota1} {
        lassign $term($switch.g) a b c
        lassign $term($clamp.g) - - - e
        paint_box metal1 $a $b $c $e
    }
    foreach {left right} {Mline_ota2 Mline_cmp2 Mline_cmp1 Mline_ota1} {
        lassign $term($left.g) a b
        lassign $term($right.g) - - c e
        paint_box metal1 $a $b $c $e
    }
    paint_box nwell 4.3 $y_row 43.2 [expr {$y_switch + 1.65}]

    # Take each switch's ends and each clamp's line end up to metal3
    set y_contact [centre_y Mline_ota1.s]
    foreach terminal {Mline_ota2.s Mline_ota2.d Mline_cmp2.s Mline_cmp2.d
        Mline_cmp1.s Mline_cmp1.d Mline_ota1.s Mline_ota1.d} {
        stack [centre_x $terminal] $y_contact metal3
    }
    set y_clamp_contact [centre_y Mclamp_ota1.s]
    foreach terminal {Mclamp_ota2.s Mclamp_ota1.d} {
        stack [centre_x $terminal] $y_clamp_contact metal3
    }

    # Run the mirror outputs along the row and up to their switches
    foreach {net terminal} {ota1 Mline_ota1.s cmp1 Mline_cmp1.s ota2 Mline_ota2.d cmp2 Mline_cmp2.s} {
        set y [dict get $out_tracks $net]
        set x [centre_x $terminal]
        set xs [list $x]
        foreach name [dict get $drains $net] { lappend xs [centre_x $name.d] }
        track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] 0.5
        riser $x $y $y_contact
    }

    # Run IBOTA down from each switch and clamp to its port on the edge
    set y_ibota 66.0
    set x_ibota2 [centre_x Mline_ota2.s]
    riser $x_ibota2 $y_ibota $y_contact $y_clamp_contact
    track $y_ibota 0 [expr {$x_ibota2 + 0.2}] 0.5
    pin IBOTA2 metal2 0 [expr {$y_ibota - 0.25}] 1.2 [expr {$y_ibota + 0.25}]
    # The via sits 0.25 um above the port's centre to keep its metal3 1.2 um from the decoupling capacitor.
    set x_ibota1 [centre_x Mline_ota1.d]
    riser $x_ibota1 [expr {$y_ibota + 0.25}] $y_contact $y_clamp_contact
    track $y_ibota [expr {$x_ibota1 - 0.2}] $width 0.5
    pin IBOTA1 metal2 [expr {$width - 1.2}] [expr {$y_ibota - 0.25}] $width [expr {$y_ibota + 0.25}]

    # Run IBCMP down to its port at the bottom, channel 1's first left past the capacitors on metal2
    set y_ibcmp 0.9
    set y_ibcmp1_jog 73.0
    riser [centre_x Mline_cmp1.d] $y_ibcmp1_jog $y_contact
    track $y_ibcmp1_jog [expr {$x_ibcmp1 - 0.2}] [expr {[centre_x Mline_cmp1.d] + 0.2}]
    riser $x_ibcmp1 $y_ibcmp1_jog
    paint_box metal3 [expr {$x_ibcmp1 - 0.2}] [expr {$y_ibcmp - 0.3}] [expr {$x_ibcmp1 + 0.2}] $y_ibcmp1_jog
    paint_box metal3 [expr {$x_ibcmp1 - 0.2}] [expr {$y_ibcmp - 0.3}] $width [expr {$y_ibcmp + 0.3}]
    pin IBCMP1 metal3 [expr {$width - 1.2}] [expr {$y_ibcmp - 0.3}] $width [expr {$y_ibcmp + 0.3}]
    paint_box metal3 [expr {$x_ibcmp2 - 0.2}] [expr {$y_ibcmp - 0.3}] [expr {$x_ibcmp2 + 0.2}] [expr {$y_contact + 0.2}]
    paint_box metal3 0 [expr {$y_ibcmp - 0.3}] [expr {$x_ibcmp2 + 0.2}] [expr {$y_ibcmp + 0.3}]
    pin IBCMP2 metal3 0 [expr {$y_ibcmp - 0.3}] 1.2 [expr {$y_ibcmp + 0.3}]

    # Run PD1 and PD2 from their pins up through the band to the switch gates
    set y_gate_bar [centre_y Mline_ota1.g]
    set y_pd1_jog 73.6
    foreach {net x} [list PD2 $x_pd2 PD1 $x_pd1] {
        paint_box metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y_pd_via + 0.2}]
        pin $net metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
    }
    riser $x_pd2 $y_pd_via [dict get $gate_rows PD2] $y_gate_bar
    via_at via1 $x_pd2 $y_gate_bar 0.26 0.32
    riser $x_pd1 $y_pd_via [dict get $gate_rows PD1] $y_pd1_jog
    set x_pd1_top 40.6
    track $y_pd1_jog [expr {$x_pd1 - 0.2}] [expr {$x_pd1_top + 0.2}]
    riser $x_pd1_top $y_pd1_jog $y_gate_bar
    via_at via1 $x_pd1_top $y_gate_bar 0.26 0.32

    # Tie the clamps' sources to a VSS rail along the top, over its own tap
    set y_vss_top 77.05
    stripe psubdiff 5.5 43.2 [expr {$y_vss_top - 0.25}]
    paint_box metal1 0.4 [expr {$y_vss_top - 0.3}] 43.3 [expr {$y_vss_top + 0.3}]
    stack $x_vss $y_vss_top metal3
    foreach terminal {Mclamp_ota2.d Mclamp_ota1.s} {
        reach $terminal $y_vss_top
        tap_contact [centre_x $terminal] $y_vss_top
    }
    foreach x {12.0 20.0 28.0 36.0} { tap_contact $x $y_vss_top }

    # Run VDD and gate_n out to their columns on the left
    set y_vdd_row [dict get $out_tracks VDD]
    track $y_vdd_row [expr {$x_vdd - 0.2}] [expr {[centre_x Mdummy_r.d] + 0.15}] 0.5
    via_at via2 $x_vdd $y_vdd_row 0.4
    track [dict get $out_tracks gate_n] [expr {$x_gate_n - 0.2}] [expr {[centre_x Mmirror_p.d] + 0.15}] 0.5
    lappend gate_n_ys [dict get $out_tracks gate_n]

    # Join the active units' gates and tie the diode's drain to them
    lassign $term(Mout_ota_a.g) a b
    lassign $term(Mout_ota_b.g) - - c e
    paint_box metal1 $a $b $c $e
    lassign $term(Mdiode_p.d) a - c e2
    paint_box metal1 $a $e2 $c $b

    # Take the gate bar to the gate_p spine above the output tracks
    # A gate_p track among the output tracks couples EN's step on the Schmitt triggers' bias inputs into the mirror.
    set x_bar [centre_x Mout_ota_a.g]
    set y_bar [centre_y Mout_ota_a.g]
    via_at via1 $x_bar $y_bar 0.26 0.32
    track $y_bar [expr {$x_gate_p - 0.2}] [expr {$x_bar + 0.15}]
    lappend gate_p_ys $y_bar

    # Place the gate_p decoupling capacitor above channel 2's, bottom plates joined on VSS
    # The bottom plate is on VSS, because on VDD it holds the mirror off when the supply returns from a dip.
    set y_decouple [expr {$y_delay2 + $delay_length + 1.6}]
    generate Cmirror sky130_fd_pr__cap_mim_m3_1 $x_cap $y_decouple {w 14 l 20}
    paint_box metal3 35.8 [expr {$y_decouple - 1.6}] 36.6 [expr {$y_decouple + 0.5}]
    set x_plate [centre_x Mout_cmp_b.g]
    stack $x_plate $y_bar metal3
    via_at via3 $x_plate $y_bar 0.5
    paint_box metal4 [expr {$x_plate - 0.3}] [expr {$y_decouple + 19.0}] [expr {$x_plate + 0.3}] [expr {$y_bar + 0.25}]

    # Tie the dummies' gates to their sources and on to the tap stripe above
    set y_ntop [expr {$y_row + 9.2}]
    stripe nsubdiff 4.6 40.5 $y_ntop
    foreach name {Mdummy_l Mdummy_r} {
        lassign $term($name.s) a - c e2
        lassign $term($name.g) - b - e
        paint_box metal1 $a $e2 $c [expr {$y_ntop + 0.4}]
        paint_box metal1 $a $b [expr {$a + 0.6}] $e
        tap_contact [centre_x $name.s] [expr {$y_ntop + 0.25}]
    }

    # Draw the spines and the rails under the stripes
    riser $x_gate_n [dict get $gate_rows gate_n] $y_source {*}$gate_n_ys
    riser $x_gate_p [dict get $gate_rows gate_p] $y_kick_drain {*}$gate_p_ys
    paint_box metal3 [expr {$x_vss - 0.6}] 1.55 [expr {$x_vss + 0.6}] [expr {$height - 0.2}]
    paint_box metal3 [expr {$x_vdd - 0.6}] 1.55 [expr {$x_vdd + 0.6}] [expr {$height - 0.2}]

    # Lay the supply stripes over the whole height and join them to the rails at intervals
    pin VSS metal4 0.2 0 1.8 $height
    pin VDD metal4 2.4 0 4.0 $height
    port VDD use power
    port VSS use ground
    foreach y {2.5 10.0 20.0 30.0 40.0 50.0 60.0 70.0 77.0} {
        via_at via3 $x_vss $y 0.5
        via_at via3 $x_vdd $y 0.5
    }

    # Fix the outline for the parents, which abut other blocks on both sides
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
}

if {[catch {
    load nerasdm_bias
    puts "drawing nerasdm_bias"
    draw
    writeall force
    gds write nerasdm_bias.gds
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm_bias.gds"
quit -noprompt
