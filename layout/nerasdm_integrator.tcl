# nerasdm integrator layout

source [file join [file dirname [info script]] draw.tcl]

# Rin and Rf segments, as in cells/nerasdm_integrator.sp
# Retune R here and in the schematic together, because LVS accepts a length within 1%. Keep the
# count odd, so that each string starts at the bottom by the switches and ends at the top.
set segment_length 58.2
set segment_count 17

# Rz segments, as in cells/nerasdm_ota.sp
set rz_length 24.48

# Place a kit device and keep its rectangles
proc device {name model x y parameters} {
    global devices
    dict set devices $name [generate $name $model $x $y [concat {guard 0} $parameters]]
}

proc rects {name layer} {
    global devices
    return [dict get $devices $name $layer]
}

# Centre x, bottom and top of the metal1 on diffusion contact INDEX, counted from the left
proc contact {name index} {
    global devices
    set layer [expr {[dict exists $devices $name ndiffc] ? "ndiffc" : "pdiffc"}]
    lassign [lindex [rects $name $layer] $index] a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {$b - 0.06}] [expr {$d + 0.06}]]
}

# Metal1 from a contact to height y, and a via to metal2 there
proc stub {name index y} {
    lassign [contact $name $index] x bottom top
    paint_box metal1 [expr {$x - 0.115}] [expr {min($y, $bottom)}] [expr {$x + 0.115}] [expr {max($y, $top)}]
    via12 $x $y
}

# Metal1 from a contact down to a rail
proc to_rail {name index y} {
    lassign [contact $name $index] x bottom
    paint_box metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $bottom
}

# Via to metal2 on a contact at height y
proc contact_via {name index y} {
    lassign [contact $name $index] x
    via12 $x $y
    return $x
}

# Gate pads of a device, with their metal1
proc pads {name} {
    lassign [bounds [rects $name polycont]] a b c d
    return [list [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]]
}

# Metal1 over a whole device, from y1 to y2, for dummies
proc cover {name y1 y2} {
    lassign [contact $name 0] left
    lassign [contact $name end] right
    paint_box metal1 [expr {$left - 0.115}] $y1 [expr {$right + 0.115}] $y2
}

# Via1 with 0.03 um more metal above and below, which Magic's rules ask for in one direction
proc via12 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    via_at via1 $x $y 0.26
    foreach layer {metal1 metal2} { via_at $layer $x $y 0.26 0.32 }
}
proc via23 {x y} { via_at via2 [on_grid $x] [on_grid $y] 0.4 }
proc via34 {x y} { via_at via3 [on_grid $x] [on_grid $y] 0.5 }

# Centre on the 5 nm grid, so that a via keeps its size when its edges are rounded
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

# Tap stripe of KIND (psubdiff or nsubdiff) with its metal1 rail, lower edge at y
proc tap_stripe {kind x1 x2 y} {
    paint_box $kind $x1 $y $x2 [expr {$y + 0.5}]
    paint_box ${kind}cont [expr {$x1 + 0.1}] [expr {$y + 0.165}] [expr {$x2 - 0.1}] [expr {$y + 0.335}]
    paint_box locali [expr {$x1 + 0.1}] [expr {$y + 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.415}]
    paint_box viali [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    paint_box metal1 [expr {$x1 + 0.15}] [expr {$y + 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.415}]
}

# Resistor column with its pads; returns {x_centre bottom_pad_centre top_pad_centre}
proc resistor {name x y length} {
    device $name sky130_fd_pr__res_high_po_0p35 $x $y [list l $length nx 1]
    lassign [lsort -real -index 1 [rects $name viali]] bottom top
    return [list [expr {$x + 0.175}] [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2}] \
        [expr {([lindex $top 1] + [lindex $top 3]) / 2}]]
}

# Metal2 jumper between two resistor pads at height y
proc jumper {x1 x2 y} {
    via12 $x1 $y
    via12 $x2 $y
    paint_box metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc draw {} {
    global segment_length segment_count rz_length
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set mim sky130_fd_pr__cap_mim_m3_1

    # Place the PMOS row: inverter, tie, then loads centred between the output units
    puts "drawing the PMOS row"
    set y 2.3
    device mivp $pfet 1.6 $y {w 0.42 l 0.15 nf 1 topc 1 botc 0}
    device mp $plvt 3.2 $y {w 1 l 0.5 nf 1 topc 1 botc 0}
    set unit {w 3 l 7 nf 1 topc 1 botc 0}
    device pdummy_left $pfet 5.0 $y $unit
    device m5a $pfet 13.24 $y {w 3 l 7 nf 6 topc 1 botc 0}
    device m3a $pfet 57.93 $y $unit
    device m4a $pfet 66.17 $y $unit
    device m4b $pfet 74.41 $y $unit
    device m3b $pfet 82.65 $y $unit
    device m5b $pfet 90.89 $y {w 3 l 7 nf 6 topc 1 botc 0}
    device pdummy_right $pfet 135.58 $y $unit
    paint_box nwell 1.2 0.9 144.0 6.6
    tap_stripe nsubdiff 1.6 143.5 1.4
    set vdd_rail 1.815

    # Tie sources and dummies to VDD
    to_rail mivp 0 $vdd_rail
    foreach name {pdummy_left pdummy_right} { cover $name 1.485 6.045 }
    foreach name {m5a m5b} { foreach index {0 2 4 6} { to_rail $name $index $vdd_rail } }
    foreach name {m3a m4a m4b m3b} { to_rail $name 0 $vdd_rail }

    # Join the output drains on YOTA
    foreach name {m5a m5b} { foreach index {1 3 5} { contact_via $name $index 3.5 } }
    wire metal2 0.3 [lindex [contact m5a 1] 0] 3.5 130.0 3.5

    # Join the gates
    foreach name {m5a m5b} {
        lassign [pads $name] a b c d
        paint_box metal1 $a $b $c $d
    }
    lassign [pads m3a] a b
    paint_box metal1 $a $b 90.425 [expr {$b + 0.23}]

    # Connect the load drains
    foreach name {m3a m3b} {
        set x [contact_via $name 1 4.8]
        wire metal2 0.26 $x 4.8 $x 5.93
        via12 $x 5.93
    }
    foreach name {m4a m4b} {
        set x [contact_via $name 1 4.8]
        wire metal2 0.26 $x 4.8 $x 7.7
    }

    # Run mirror and first above the row
    set x_first [contact_via mp 0 3.11]
    wire metal2 0.26 $x_first 3.11 $x_first 7.7
    set x_mirror [contact_via mp 1 3.11]
    wire metal2 0.26 $x_mirror 3.11 $x_mirror 7.0
    wire metal2 0.3 $x_mirror 7.0 58.6 7.0
    wire metal1 0.26 58.6 5.93 58.6 7.0
    via12 58.6 7.0
    wire metal2 0.3 $x_first 7.7 112.175 7.7
    foreach x {35.0 110.0} {
        wire metal1 0.26 $x 5.93 $x 7.7
        via12 $x 7.7
    }

    # Join the enable gates
    set x_disable [contact_via mivp 1 2.82]
    lassign [pads mivp] a b c d
    lassign [pads mp] e f g h
    paint_box metal1 1.17 $b $c $d
    paint_box metal1 $a $b $c $h
    paint_box metal1 $a $f $g $h

    # Place the NMOS row
    puts "drawing the NMOS row"
    set y 9.6
    tap_stripe psubdiff 1.5 104.5 8.6
    set vss_rail 9.015
    device mivn $nfet 1.78 $y {w 0.42 l 0.15 nf 1 topc 1 botc 0}
    device mt $nfet 44.0 $y {w 2 l 4 nf 3 topc 1 botc 0}
    device mb $nfet 57.56 $y {w 2 l 4 nf 1 topc 1 botc 0}
    device ms $nfet 62.54 $y {w 2 l 4 nf 9 topc 1 botc 0}
    to_rail mivn 0 $vss_rail
    foreach {name indices} {mt {0 2} mb {0} ms {0 2 4 6 8}} {
        foreach index $indices { to_rail $name $index $vss_rail }
    }

    # Connect the sink and tail drains
    foreach index {1 3 5 7 9} { contact_via ms $index 10.7 }
    wire metal2 0.3 [lindex [contact ms 1] 0] 10.7 [lindex [contact ms 9] 0] 10.7
    set x_yota [lindex [contact ms 9] 0]
    via23 $x_yota 10.7
    wire metal3 0.4 $x_yota 10.7 $x_yota 3.5
    via23 $x_yota 3.5
    foreach index {1 3} { contact_via mt $index 10.7 }
    wire metal2 0.3 46.2 10.7 [lindex [contact mt 3] 0] 10.7

    # Bring IB to the mirror gates
    lassign [pads mt] a b
    lassign [pads ms] - - c d
    paint_box metal1 $a $b $c $d
    set x [contact_via mb 1 10.9]
    wire metal2 0.26 $x 10.9 $x 12.06
    via12 $x 12.06
    paint_box metal2 0 11.75 44.6 12.25
    via12 44.6 12.0

    # Connect the inverter
    set x [contact_via mivn 1 9.94]
    wire metal2 0.3 $x_disable 2.82 $x_disable 9.94
    via23 $x_disable 9.94
    lassign [pads mivn] a b c d
    paint_box metal1 1.17 $b $c $d
    foreach y {3.35 10.43} {
        via12 1.3 $y
        via23 1.3 $y
    }

    # Place the input pair
    # The rows face each other with their gates, so that X stays in the channel between them.
    puts "drawing the input pair"
    set pitch 3.98
    set x0 47.0
    set lower {pairdummy_1 m1a m2a m2b m1b pairdummy_2}
    set upper {pairdummy_3 m2c m1c m1d m2d pairdummy_4}
    tap_stripe psubdiff 46.6 70.9 12.5
    tap_stripe psubdiff 46.6 70.9 36.6
    foreach name $lower column {0 1 2 3 4 5} {
        device $name $nfet [expr {$x0 + $column * $pitch}] 15.4 {w 8 l 3 nf 1 topc 1 botc 0}
    }
    foreach name $upper column {0 1 2 3 4 5} {
        device $name $nfet [expr {$x0 + $column * $pitch}] 25.7 {w 8 l 3 nf 1 topc 0 botc 1}
    }
    foreach name {pairdummy_1 pairdummy_2} { cover $name 12.585 23.92 }
    foreach name {pairdummy_3 pairdummy_4} { cover $name 25.75 37.015 }

    # Connect sources and drains
    foreach {row tail mirror first} {lower 15.0 14.3 13.6 upper 34.7 35.4 36.1} {
        foreach name [lrange [set $row] 1 4] {
            stub $name 0 $tail
            stub $name 1 [expr {[string match m1* $name] ? $mirror : $first}]
        }
        set names [lrange [set $row] 1 4]
        wire metal2 0.3 46.2 $tail [lindex [contact [lindex $names 3] 0] 0] $tail
        set m1 [lsearch -inline -glob $names m1*]
        set m2 [lsearch -inline -glob $names m2*]
        wire metal2 0.3 [lindex [contact $m1 1] 0] $mirror 71.3 $mirror
        wire metal2 0.3 [lindex [contact $m2 1] 0] $first 72.0 $first
        via23 46.2 $tail
        via23 71.3 $mirror
        via23 72.0 $first
    }
    wire metal3 0.4 46.2 10.7 46.2 34.7
    via23 46.2 10.7

    # Take mirror and first down to the loads
    wire metal3 0.4 71.3 5.93 71.3 35.4
    via12 71.3 5.93
    via23 71.3 5.93
    wire metal3 0.4 72.0 7.7 72.0 36.1
    via23 72.0 7.7

    # Connect the gates to X and VCM
    foreach name [lrange $lower 1 4] {
        lassign [pads $name] a - - d
        set x [expr {$a + 1.2}]
        set y [expr {[string match m1* $name] ? 24.5 : 25.2}]
        wire metal1 0.26 $x $d $x $y
        via12 $x $y
    }
    foreach name [lrange $upper 1 4] {
        lassign [pads $name] a b
        set x [expr {$a + 2.4}]
        set y [expr {[string match m1* $name] ? 24.5 : 25.2}]
        wire metal1 0.26 $x $b $x $y
        via12 $x $y
    }
    wire metal2 0.3 40.0 24.5 70.6 24.5
    paint_box metal2 0 25.05 70.75 25.35

    # Interleave Rin and Rf
    # Both strings count from the right, so that their X ends sit above the switches.
    puts "drawing Rin and Rf: $segment_count segments of $segment_length um each"
    set y0 37.0
    set columns [expr {2 * $segment_count + 2}]
    for {set column 0} {$column < $columns} {incr column} {
        dict set pad $column [resistor resistor_$column [expr {1.0 + $column}] $y0 $segment_length]
    }

    # Short the end dummies
    foreach column [list 0 [expr {$columns - 1}]] {
        lassign [bounds [rects resistor_$column metal1]] a b c d
        paint_box metal1 [expr {$a + 0.05}] $b [expr {$c - 0.05}] $d
    }

    # Join the segments
    foreach string {rin rf} offset {-0.4 0.4} start [list [expr {$columns - 3}] [expr {$columns - 2}]] {
        for {set segment 1} {$segment < $segment_count} {incr segment} {
            set column [expr {$start - 2 * ($segment - 1)}]
            lassign [dict get $pad $column] x bottom top
            set x_next [lindex [dict get $pad [expr {$column - 2}]] 0]
            set y [expr {($segment % 2 ? $top : $bottom) + $offset}]
            jumper $x_next $x $y
        }
    }

    # Take VIN to the left edge and Z down it
    lassign [dict get $pad 1] x - top
    set y_vin [expr {$top - 0.4}]
    via12 $x $y_vin
    via12 [lindex [dict get $pad 0] 0] $y_vin
    lassign [dict get $pad 2] x - top
    set y_z [expr {$top + 0.4}]
    via12 $x $y_z
    wire metal2 0.3 $x $y_z 0.45 $y_z
    via23 0.45 $y_z
    via34 0.45 $y_z
    wire metal4 0.5 0.45 $y_z 0.45 0.6
    via34 0.45 0.6
    via23 0.45 0.6
    wire metal2 0.3 0.45 0.6 70.0 0.6
    via23 70.0 0.6

    # Tie the right dummy to VCM
    lassign [dict get $pad [expr {$columns - 1}]] x
    wire metal1 0.26 $x [expr {$y0 + 0.06}] $x 25.2
    via12 $x 25.2

    # Place MIN and MF under the strings
    puts "drawing the switches"
    lassign [dict get $pad [expr {$columns - 3}]] x_input
    lassign [dict get $pad [expr {$columns - 2}]] x_feedback
    device min $nlvt [expr {$x_input - 0.585}] 31.9 {w 4 l 0.15 nf 1 topc 0 botc 1}
    device mf $nlvt [expr {$x_feedback - 0.585}] 31.9 {w 4 l 0.15 nf 1 topc 0 botc 1}
    foreach name {min mf} {
        lassign [contact $name 1] x - top
        paint_box metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$y0 + 0.2}]
        contact_via $name 0 33.0
    }
    wire metal2 0.3 [lindex [contact min 0] 0] 33.0 40.0 33.0
    via23 40.0 33.0
    lassign [pads min] a b c
    set x [expr {($a + $c) / 2}]
    wire metal1 0.26 $x $b $x 31.2
    via12 $x 31.2
    wire metal2 0.3 1.3 31.2 $x 31.2
    via23 1.3 31.2
    lassign [pads mf] a b c
    set x [expr {($a + $c) / 2}]
    wire metal1 0.26 $x $b $x 30.5
    via12 $x 30.5
    wire metal2 0.3 32.0 30.5 $x 30.5
    via23 32.0 30.5

    # Place the power-down switches
    device ms1 $nlvt 40.55 27.6 {w 1 l 0.15 nf 1 topc 1 botc 0}
    device ms2 $nlvt 41.55 27.6 {w 1 l 0.15 nf 1 topc 1 botc 0}
    set x [contact_via ms1 0 28.23]
    wire metal2 0.26 $x 28.23 40.0 28.23
    via23 40.0 28.23
    lassign [contact ms1 1] a b
    lassign [contact ms2 0] c - d
    paint_box metal1 [expr {$a - 0.115}] $b [expr {$c + 0.115}] $d
    set x [contact_via ms2 0 28.23]
    wire metal2 0.26 $x 28.23 43.0 28.23
    via23 43.0 28.23
    lassign [contact ms2 1] x bottom
    wire metal1 0.23 $x $bottom $x 25.2
    via12 $x 25.2
    lassign [pads ms1] a b
    lassign [pads ms2] - - c d
    paint_box metal1 $a $b $c $d
    wire metal1 0.26 41.4 $d 41.4 29.9
    via12 41.4 29.9
    wire metal2 0.3 $x_disable 29.9 41.4 29.9
    via23 $x_disable 29.9

    # Run the long verticals
    wire metal3 0.4 1.3 3.35 1.3 31.2
    wire metal3 0.4 $x_disable 9.94 $x_disable 29.9
    wire metal3 0.4 32.0 1.65 32.0 30.5
    via12 32.0 1.65
    via23 32.0 1.65
    wire metal3 0.4 40.0 24.5 40.0 44.6
    via23 40.0 24.5
    via34 40.0 44.6

    # Draw Rz and Cc
    puts "drawing Rz and Cc"
    foreach column {0 1 2} {
        dict set rz $column [resistor rz_$column [expr {112.0 + $column}] 13.0 $rz_length]
    }
    lassign [dict get $rz 0] x0 bottom0 top0
    lassign [dict get $rz 1] x1 bottom1 top1
    lassign [dict get $rz 2] x2 bottom2 top2
    jumper $x0 $x1 $top0
    jumper $x1 $x2 $bottom1
    wire metal1 0.25 $x0 [expr {$bottom0 - 1.0}] $x0 7.7
    via12 $x0 7.7
    via12 $x2 $top2
    via23 $x2 $top2
    via34 $x2 $top2
    device cc $mim 116.0 12.6 {w 30 l 30 ccov +2}
    lassign [bounds [rects cc mimcapcontact]] a - c
    wire metal4 0.6 $x2 $top2 [expr {($a + $c) / 2}] $top2
    wire metal3 0.6 130.0 12.7 130.0 3.5
    via23 130.0 3.5

    # Draw the integrating capacitor
    # Each top plate is contacted along its left edge only (ccov), because Magic counts the metal4
    # over a whole contacted plate as capacitance to the bottom plate (437 fF of X to Y).
    puts "drawing the integrating capacitor"
    for {set row 0} {$row < 2} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            device c_${row}_$column $mim [expr {41.5 + 27.06 * $column}] [expr {46.0 + 25.6 * $row}] \
                {w 24 l 24 ccov +2}
        }
    }
    paint_box metal3 41.5 46.0 148.54 96.0
    for {set column 0} {$column < 4} {incr column} {
        lassign [bounds [rects c_1_$column mimcapcontact]] a b c
        paint_box metal4 [expr {$a - 0.005}] 44.2 [expr {$c + 0.005}] [expr {$b + 0.1}]
    }
    paint_box metal4 39.6 44.2 [expr {$c + 0.005}] 45.0
    paint_box metal3 42.7 0 43.3 46.0

    # Label the pins
    pin VIN metal2 0 [expr {$y_vin - 0.3}] 2.3 [expr {$y_vin + 0.3}]
    pin VCM metal2 0 24.95 1.0 25.45
    pin IB metal2 0 11.75 1.0 12.25
    pin EN metal3 0 19.7 1.5 20.3
    pin YOTA metal3 24.7 0 25.3 3.7
    via23 25.0 3.5
    pin Y metal3 42.7 0 43.3 1.0
    pin Z metal3 69.7 0 70.3 1.0
    pin VSS metal3 103.7 0 104.3 8.95
    via12 104.0 8.85
    via23 104.0 8.85
    pin VDD metal3 139.7 0 140.3 1.85
    via12 140.0 1.65
    via23 140.0 1.65
}

# Draw and write the block
if {[catch {
    load nerasdm_integrator
    set devices {}
    draw
    writeall force
    gds write nerasdm_integrator.gds
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm_integrator.gds"
quit -noprompt
