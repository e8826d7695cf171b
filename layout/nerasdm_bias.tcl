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

# Run a metal3 riser at x through the listed tracks, with a via2 on each
proc riser {x args} {
    set ys [lsort -real $args]
    paint_box metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys { via_at via2 $x $y 0.4 }
}

# Join a tap stripe to a metal1 wire that crosses it
proc tap_contact {x y} { via_at viali $x $y 0.17 0.17 }

proc draw {} {
    global nfet pfet term

    # Set the right edge, in um
    set width 44.4

    # Set the columns of the left rails (VSS, VDD) and spines (gate_n, gate_p)
    set x_vss 0.7
    set x_vdd 1.9
    set x_gate_n 2.9
    set x_gate_p 3.7

    # Stack the logic band: P row drains at the bottom, gates in the middle, N row drains at the top
    set y_vdd 0.5
    set p_tracks {en 1.3 kick 2.0 nor_mid 2.7 gate_p 3.4 sense 4.1 delay 4.8 delay_n 5.5 RDY 6.2}
    set y_ntap 6.7
    set y_p 7.29
    set g_tracks {gate_p 10.6 en 11.3 delay 12.0 delay_n 12.7 sense 13.4 PD 14.1 kick 14.8 gate_n 15.5}
    set y_n 16.0
    set y_ptap 17.8
    set n_tracks {en 18.8 kick 19.5 sense 20.2 gate_n 20.9 delay 21.6 delay_n 22.3 RDY 23.0}
    set y_vss 23.8

    # Place the logic's N row, gates facing the middle channel
    foreach {name x w l} {
        Menn 5.0 0.42 1  Mnor_pd_n 7.4 0.42 1  Mnor_det_n 9.8 0.42 1  Msense_reset 12.2 0.42 1
        Msense_n 14.6 1 2  Mclamp_n 18.0 0.42 1  Mdelay_hold 20.4 0.42 1  Mdelay_reset 22.8 0.42 1
        Mrdy1_n 25.2 0.42 1  Mrdy2_n 27.6 0.84 1
    } {
        mos $name $nfet $x $y_n $w $l bottom
    }
    stripe psubdiff 4.6 29.6 $y_ptap

    # Place the logic's P row, gates facing the middle channel, x at the diffusion's left edge
    foreach {name x w l} {
        Menp 5.0 0.84 1  Mnor_pd 7.4 0.84 1  Mnor_det 9.8 0.84 1  Mclamp_p 12.2 0.42 1
        Msense_p 14.6 2 2  Mdelay_p 18.0 2 2  Mrdy1_p 21.4 0.42 1  Mrdy2_p 23.8 1.68 1
    } {
        mos $name $pfet [expr {$x - 0.18}] $y_p $w $l top
    }
    stripe nsubdiff 4.6 25.8 $y_ntap
    paint_box nwell 4.3 [expr {$y_ntap - 0.3}] 26.1 10.1

    # Lay the logic's supply rails and tie them to the left rails
    paint_box metal1 1.5 [expr {$y_vdd - 0.3}] 30.0 [expr {$y_vdd + 0.3}]
    stack $x_vdd $y_vdd metal3
    paint_box metal1 0.4 [expr {$y_vss - 0.3}] 40.0 [expr {$y_vss + 0.3}]
    stack $x_vss $y_vss metal3

    # Bring the sources to the rails, tying each tap where a source wire crosses it
    foreach name {Menn Mnor_pd_n Mnor_det_n Msense_reset Msense_n Mclamp_n Mdelay_hold Mdelay_reset Mrdy1_n Mrdy2_n} {
        reach $name.s $y_vss
        tap_contact [centre_x $name.s] [expr {$y_ptap + 0.25}]
    }
    foreach name {Menp Mnor_pd Mclamp_p Msense_p Mdelay_p Mrdy1_p Mrdy2_p} {
        reach $name.s $y_vdd
        tap_contact [centre_x $name.s] [expr {$y_ntap + 0.25}]
    }

    # List the drains below the P row
    set p_wires {
        en {Menp.d} kick {Mnor_det.d} nor_mid {Mnor_pd.d Mnor_det.s} gate_p {Mclamp_p.d}
        sense {Msense_p.d} delay {Mdelay_p.d} delay_n {Mrdy1_p.d} RDY {Mrdy2_p.d}
    }

    # List the drains above the N row
    set n_wires {
        en {Menn.d} kick {Mnor_pd_n.d Mnor_det_n.d} sense {Msense_reset.d Msense_n.d} gate_n {Mclamp_n.d}
        delay {Mdelay_hold.d Mdelay_reset.d} delay_n {Mrdy1_n.d} RDY {Mrdy2_n.d}
    }

    # List the gates in the middle channel
    set g_wires {
        gate_p {Msense_p.g Mdelay_p.g} en {Mclamp_p.g} delay {Mrdy1_p.g Mrdy1_n.g}
        delay_n {Mrdy2_p.g Mrdy2_n.g} sense {Mnor_det.g Mnor_det_n.g}
        PD {Menp.g Menn.g Mnor_pd.g Mnor_pd_n.g Msense_reset.g Mclamp_n.g Mdelay_reset.g}
        kick {Mdelay_hold.g} gate_n {Msense_n.g}
    }

    # Set the riser columns of the nets that reach more than one channel
    set risers {en 6.5 kick 11.3 sense 14.0 delay_n 25.5 delay 26.6 RDY 29.2 gate_n 2.9 gate_p 3.7}

    # Wire each channel: stubs to the track, the track out to its riser
    foreach {wires tracks} [list $p_wires $p_tracks $n_wires $n_tracks $g_wires $g_tracks] {
        foreach {net terminals} $wires {
            set y [dict get $tracks $net]
            set xs {}
            foreach terminal $terminals {
                drop $terminal $y
                lappend xs [centre_x $terminal]
            }
            if {[dict exists $risers $net]} { lappend xs [dict get $risers $net] }
            track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        }
    }

    # Join each net's tracks on its riser
    foreach net {en kick sense delay_n delay RDY} {
        set ys {}
        foreach tracks [list $p_tracks $g_tracks $n_tracks] {
            if {[dict exists $tracks $net]} { lappend ys [dict get $tracks $net] }
        }
        riser [dict get $risers $net] {*}$ys
    }

    # Run PD from its pin to the middle channel
    set y_pd [dict get $g_tracks PD]
    track $y_pd 0 6.0
    pin PD metal2 0 [expr {$y_pd - 0.25}] 1.2 [expr {$y_pd + 0.25}]

    # Run RDY out to the right edge
    set y_rdy [dict get $n_tracks RDY]
    track $y_rdy 29.0 $width
    pin RDY metal2 [expr {$width - 1.2}] [expr {$y_rdy - 0.25}] $width [expr {$y_rdy + 0.25}]

    # Place the start-up injector under the ratio array, gate down to the kick riser
    set y_kick 24.6
    mos Mkick $nfet 4.4 $y_kick 0.42 12 bottom
    set x_kick [dict get $risers kick]
    set y_gate [centre_y Mkick.g]
    via_at via1 $x_kick $y_gate 0.26 0.32
    riser $x_kick [dict get $p_tracks kick] $y_gate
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

    # Place the delay capacitor, top plate on the delay riser, bottom plate down to VSS
    set x_cap 28.2
    set y_cap 26.8
    set delay_length 16
    generate Cdelay sky130_fd_pr__cap_mim_m3_1 $x_cap $y_cap [list w 14 l $delay_length]
    set x_delay [dict get $risers delay]
    set y_plate [expr {$y_cap + 7.2}]
    riser $x_delay [dict get $p_tracks delay] [dict get $n_tracks delay]
    paint_box metal3 [expr {$x_delay - 0.2}] [dict get $n_tracks delay] [expr {$x_delay + 0.2}] $y_plate
    via_at via3 $x_delay $y_plate 0.5
    paint_box metal4 [expr {$x_delay - 0.3}] [expr {$y_plate - 0.4}] [expr {$x_cap + 3.0}] [expr {$y_plate + 0.4}]
    paint_box metal3 35.8 $y_vss 36.6 [expr {$y_cap + 0.5}]
    stack 36.2 $y_vss metal3

    # Place the detector's hold capacitor right of the logic, top plate on the sense track, bottom plate on VSS
    set x_hold 33.0
    set y_hold 3.0
    generate Csense sky130_fd_pr__cap_mim_m3_1 $x_hold $y_hold {w 2 l 2}
    set y_sense [dict get $p_tracks sense]
    track $y_sense 14.0 31.7
    via_at via2 31.5 $y_sense 0.4
    via_at via3 31.5 $y_sense 0.5
    paint_box metal4 31.2 [expr {$y_sense - 0.3}] [expr {$x_hold + 1.2}] [expr {$y_sense + 0.3}]
    paint_box metal3 35.8 [expr {$y_hold + 1.0}] 36.6 $y_vss

    # Place the PMOS row, outputs mirrored about the mirror and diode units, a dummy at each end
    set y_row 63.8
    set order {Mdummy_l Mout_ota_a Mout_cmp_a Mout_spare1_a Mout_spare2_a Mmirror_p Mdiode_p
        Mout_spare2_b Mout_spare1_b Mout_cmp_b Mout_ota_b Mdummy_r}
    foreach name $order index {0 1 2 3 4 5 6 7 8 9 10 11} {
        mos $name $pfet [expr {4.6 + 3.0 * $index}] $y_row 8 2 top
    }
    set out_tracks {}
    foreach net {IBOTA VDD IBCMP gate_n IBSP1 IBSP2} offset {1.0 2.0 3.0 4.0 5.0 7.0} {
        dict set out_tracks $net [expr {$y_row + $offset}]
    }
    set drains {
        IBOTA {Mout_ota_a Mout_ota_b} IBCMP {Mout_cmp_a Mout_cmp_b} IBSP1 {Mout_spare1_a Mout_spare1_b}
        IBSP2 {Mout_spare2_a Mout_spare2_b} gate_n {Mmirror_p}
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

    # Run the outputs to the right edge, the mirror to its spine and VDD to its rail
    set x_first [expr {[centre_x Mout_ota_a.d] - 0.25}]
    foreach net {IBOTA IBCMP IBSP1 IBSP2} {
        set y [dict get $out_tracks $net]
        track $y $x_first $width 0.5
        pin $net metal2 [expr {$width - 1.2}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
    track [dict get $out_tracks gate_n] [expr {$x_gate_n - 0.2}] [expr {[centre_x Mmirror_p.d] + 0.15}]
    track [dict get $out_tracks VDD] [expr {$x_vdd - 0.2}] [expr {[centre_x Mdummy_r.d] + 0.15}]
    via_at via2 $x_vdd [dict get $out_tracks VDD] 0.4
    lappend gate_n_ys [dict get $out_tracks gate_n]

    # Join the active units' gates and tie the diode's drain to them
    lassign $term(Mout_ota_a.g) a b
    lassign $term(Mout_ota_b.g) - - c e
    paint_box metal1 $a $b $c $e
    lassign $term(Mdiode_p.d) a - c e2
    paint_box metal1 $a $e2 $c $b

    # Take the gate bar to the gate_p spine above the output tracks
    # A gate_p track among the output tracks couples RDY's step on the Schmitt triggers' bias inputs into the mirror.
    set x_bar [centre_x Mout_ota_a.g]
    set y_bar [centre_y Mout_ota_a.g]
    via_at via1 $x_bar $y_bar 0.26 0.32
    track $y_bar [expr {$x_gate_p - 0.2}] [expr {$x_bar + 0.15}]
    lappend gate_p_ys $y_bar

    # Place the gate_p decoupling capacitor above the delay capacitor, bottom plates joined on VSS
    # The bottom plate is on VSS, because on VDD it holds the mirror off when the supply returns from a dip.
    set y_decouple [expr {$y_cap + $delay_length + 1.6}]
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
    paint_box nwell 4.3 $y_row 40.8 [expr {$y_ntop + 0.7}]

    # Draw the spines and rails
    riser $x_gate_n [dict get $g_tracks gate_n] [dict get $n_tracks gate_n] $y_source {*}$gate_n_ys
    riser $x_gate_p [dict get $p_tracks gate_p] [dict get $g_tracks gate_p] $y_kick_drain {*}$gate_p_ys
    paint_box metal3 [expr {$x_vdd - 0.4}] 0.0 [expr {$x_vdd + 0.4}] [expr {[dict get $out_tracks VDD] + 0.3}]
    paint_box metal3 [expr {$x_vss - 0.4}] [expr {$y_vss - 0.4}] [expr {$x_vss + 0.4}] [expr {$y_diode_vss + 0.4}]

    # Label the supply pins on the left edge
    pin VDD metal2 0 [expr {$y_vdd - 0.3}] [expr {$x_vdd + 0.3}] [expr {$y_vdd + 0.3}]
    pin VSS metal3 0 30.0 [expr {$x_vss + 0.4}] 31.0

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
