# nerasdm Schmitt trigger layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] devices.tcl]

# Place a load transistor with a small gate contact of its own below the channel
# The generator's gate contact spans the whole 1 um gate length. A contact of minimum size saves
# about 0.1 fF on each gate, which keeps left and right under 5 fF.
proc load_mos {name model x y w l} {
    global devices
    set placed [generate $name $model $x $y [list w $w l $l nf 1 guard 0 topc 0 botc 0]]
    set strips {}
    foreach rect [dict get $placed pdiffc] {
        lassign $rect a b c d
        lappend strips [list [expr {($a + $c) / 2.0}] $b $d]
    }
    lassign [bounds [dict get $placed pmoslvt]] a b c d
    set x_gate [expr {($a + $c) / 2.0}]
    set y_diff $b

    # Draw the poly head, contact and pad
    paint_box poly [expr {$x_gate - 0.165}] [expr {$y_diff - 0.455}] [expr {$x_gate + 0.165}] [expr {$y_diff - 0.1}]
    set contact [list [expr {$x_gate - 0.085}] [expr {$y_diff - 0.405}] [expr {$x_gate + 0.085}] [expr {$y_diff - 0.235}]]
    paint_box polycont {*}$contact
    paint_box locali [expr {$x_gate - 0.085}] [expr {$y_diff - 0.495}] [expr {$x_gate + 0.085}] [expr {$y_diff - 0.145}]
    paint_box viali {*}$contact
    paint_box metal1 [expr {$x_gate - 0.145}] [expr {$y_diff - 0.465}] [expr {$x_gate + 0.145}] [expr {$y_diff - 0.175}]

    dict set devices $name strips $strips
    dict set devices $name pad $contact
    dict set devices $name gate bottom
}

# Look up strips and pads
proc smid {name index} { return [expr {([sy1 $name $index] + [sy2 $name $index]) / 2.0}] }

proc low_via {name index} { v1 [sx $name $index] [expr {[sy1 $name $index] + 0.21}] }
proc high_via {name index} { v1 [sx $name $index] [expr {[sy2 $name $index] - 0.21}] }

proc rise {name y} { m1v [gx $name] [gy $name] $y }

# Join a strip to the gate pad on its own side
proc diode {name index} {
    global devices
    lassign [dict get $devices $name pad] a b c d
    set x [sx $name $index]
    set side [expr {$x < $a ? -1 : 1}]
    set x_pad [expr {$side < 0 ? $a + 0.1 : $c - 0.1}]
    if {[dict get $devices $name gate] eq "top"} {
        paint_box metal1 [expr {$x + 0.115 * $side}] [expr {[sy2 $name $index] - 0.2}] $x_pad $d
    } else {
        paint_box metal1 [expr {$x + 0.115 * $side}] $b $x_pad [expr {[sy1 $name $index] + 0.2}]
    }
}

# Stack from a stripe to metal3
proc rail_stack {x y} {
    tie $x $y
    via_at via1 $x $y 0.26 0.32
    via_at via2 $x $y 0.4
}

# Place a divider segment across the block, centred on y
proc segment {name y} {
    box 0 0 0 0
    set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set parameters l 61.775
    dict set parameters guard 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$parameters
    select cell $name
    clockwise 90
    select cell $name
    move to [um 2.03] [um [expr {$y - 0.175}]]
}

load nerasdm_schmitt
puts "drawing nerasdm_schmitt"

if {[catch {
    set devices {}
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

    # Place the bias row, gates down
    mos Moffb $nfet 23.655 1.6 0.42 0.15 bottom
    mos Mdiode $nfet 25.185 1.6 2 4 bottom
    mos Mtail $nfet 30.565 1.6 2 4 bottom 2
    mos Moffd $nfet 41.01 1.6 0.42 0.15 bottom

    # Place the pair row, gate pads in line
    mos Menn $nfet 21.2 9.88 0.42 0.15
    mos Minp $nfet 33.02 6.3 4 1
    mos Minn $nfet 35.4 6.3 4 1
    mos Msinkd $nfet 37.78 9.3 1 1
    mos Msink $nfet 40.16 9.3 1 1
    mos Moutn $nfet 42.54 9.8 0.5 0.15

    # Place the load row, gates down
    # The pair and the diode and cross-coupled loads are mirrored about x = 35. The clamps keep
    # their gates up, where EN runs.
    mos Menp $pfet 22.66 13.1 0.42 0.35 bottom
    mos Mheader $pfet 24.75 13.1 2 0.35 bottom
    load_mos Mturn $pfet_lvt 26.84 13.29 3 1
    mos Moffl $pfet 29.08 13.1 0.42 0.35 top
    load_mos Mdiodel $pfet_lvt 30.67 13.29 1.5 1
    load_mos Mcrossl $pfet_lvt 32.91 13.29 1 1
    load_mos Mcrossr $pfet_lvt 35.15 13.29 1 1
    load_mos Mdioder $pfet_lvt 37.39 13.29 1.5 1
    mos Moffr $pfet 39.63 13.1 0.42 0.35 top
    load_mos Mpull $pfet_lvt 41.22 13.29 3 1
    mos Moutp $pfet 43.96 13.1 1 0.35 bottom

    # Draw the tap stripes and well
    stripe psubdiff 20.4 43.8 4.8
    stripe nsubdiff 19.4 47.4 17.1
    paint_box nwell 19.0 12.85 47.8 18.0

    # Tie sources to the stripes
    foreach {name index} {Moffb 0 Mdiode 0 Mtail 0 Mtail 2 Moffd 0 Menn 0 Msinkd 0 Msink 0 Moutn 0} {
        drop $name $index 5.05
        tie [sx $name $index] 5.05
    }
    foreach {name index} {Menp 0 Mheader 0 Mdiodel 1 Mcrossl 1 Mcrossr 0 Mdioder 0 Moutp 0} {
        drop $name $index 17.35
        tie [sx $name $index] 17.35
    }

    # Tie the clamp sources beside the clamps
    foreach {name index x} {Moffl 0 28.93 Moffr 1 41.07} {
        low_via $name $index
        m2v [sx $name $index] [low_end $name $index] 17.35
        m2h 17.35 [sx $name $index] $x
        v1 $x 17.35 h
        tie $x 17.35
    }

    # Run supplies to the left straps
    rail_stack 20.65 5.05
    m3h 5.05 1.2 20.65
    m3v 1.0 5.05 47.8
    rail_stack 19.8 17.35
    m3h 17.35 4.2 19.8
    m3v 4.0 17.35 47.8

    # Join IB below the mirror
    m1h 1.765 25.5 39.1
    diode Mdiode 1
    m3h 0.9 0.2 25.8
    v2 25.8 0.9
    m2v 25.8 0.9 1.765
    v1 25.8 1.765 h
    v1 [sx Moffb 1] 2.25
    m2v [sx Moffb 1] 0.9 2.25
    v2 [sx Moffb 1] 0.9

    # Join tail
    drop Minp 1 5.75
    drop Minn 0 5.75
    drop Mtail 1 5.75
    m1h 5.75 [sx Minp 1] [sx Minn 0]

    # Bring S and VCM to the pair gates
    # They come down on metal3 between the cross-coupled loads, whose sources flank that gap,
    # and turn to their pads below the mid channel.
    foreach {name x} {Minp 34.5 Minn 35.5} {
        v1 [gx $name] [gy $name] h
        v2 [gx $name] [gy $name]
        m3h [gy $name] [gx $name] $x
    }

    # Route left and right along the load gate pads
    # Each reaches the far cross-coupled gate on a link below, left at y = 12.5 and right at 11.9.
    foreach {name index} {Mdiodel 0 Mcrossl 0 Mdioder 1 Mcrossr 1} {
        low_via $name $index
        m2v [sx $name $index] [low_end $name $index] 13.1
    }
    foreach name {Mturn Mdiodel Mdioder Mpull} { v1 [gx $name] 13.1 h }
    foreach {name index} {Moffl 1 Moffr 0} {
        drop $name $index 13.1
        v1 [sx $name $index] 13.1
    }
    m2h 13.1 [gx Mturn] [sx Mcrossl 0]
    m2h 13.1 [sx Mcrossr 1] [gx Mpull]

    high_via Minp 0
    m2v [sx Minp 0] [high_end Minp 0] 12.5
    m2v [sx Mcrossl 0] 12.5 13.1
    rise Mcrossr 12.5
    v1 [gx Mcrossr] 12.5
    m2h 12.5 [sx Mcrossl 0] [gx Mcrossr]

    high_via Minn 1
    m2v [sx Minn 1] [high_end Minn 1] 11.9
    m2v [sx Mcrossr 1] 11.9 13.1
    rise Mcrossl 11.9
    v1 [gx Mcrossl] 11.9
    m2h 11.9 [gx Mcrossl] [sx Mcrossr 1]

    # Route turn to the sink pair
    low_via Mturn 0
    m2v [sx Mturn 0] [low_end Mturn 0] 11.3
    v1 [sx Mturn 0] 11.3 h
    diode Msinkd 1
    rise Msinkd 11.3
    rise Msink 11.3
    m1h 11.3 [sx Mturn 0] [gx Msink]

    # Route decide to the output inverter
    v1 [sx Moffd 1] 2.25
    v1 [sx Msink 1] [smid Msink 1]
    m2v [sx Moffd 1] 2.25 11.3
    v1 [sx Msink 1] 11.3 h
    low_via Mpull 1
    m2v [sx Mpull 1] [low_end Mpull 1] 11.3
    v1 [sx Mpull 1] 11.3 h
    rise Moutn 11.3
    rise Moutp 11.3
    m1h 11.3 [sx Msink 1] [gx Moutp]

    # Route rail above the loads
    foreach {name index} {Mheader 1 Mturn 1 Mpull 0} {
        drop $name $index 18.35
        v1 [sx $name $index] 18.35
    }
    m2h 18.35 [sx Mheader 1] [sx Mpull 0]

    # Route C to the right edge
    v1 [sx Moutn 1] 10.18
    low_via Moutp 1
    m2v [sx Moutp 1] [low_end Moutp 1] 10.18
    m2h 10.18 [sx Moutn 1] 69.87

    # Route EN from the left edge
    m2h 19.15 0.13 [gx Moffr]
    foreach name {Moffl Moffr} {
        rise $name 19.15
        v1 [gx $name] 19.15
    }
    m2v 20.6 [gy Menn] 19.15
    foreach name {Menn Menp} {
        m1h [gy $name] 20.6 [gx $name]
        v1 20.6 [gy $name] h
    }

    # Route enb to the header and clamps
    v1 [sx Menn 1] 10.22
    m2h 10.22 [sx Menn 1] 23.2
    low_via Menp 1
    m2v [sx Menp 1] [low_end Menp 1] 11.9
    rise Mheader 11.9
    v1 [gx Mheader] 11.9
    m2h 11.9 23.2 [gx Mheader]
    m1h [gy Moffb] 23.2 [gx Moffb]
    v1 23.2 [gy Moffb] h
    m2v 23.2 0.13 11.9
    v1 [gx Moffd] [gy Moffd] h
    m2v [gx Moffd] 0.13 [gy Moffd]
    m2h 0.13 23.2 [gx Moffd]

    # List the divider rows from the top
    # Each row is one 61.775 um segment, and rows are 1 um apart.
    set rows {dummy rb ra rb rb ra rb rb ra rb rb ra rb rb ra rb rb ra rb rb ra rb rb ra rb dummy}

    # List the joins as x, upper row, lower row
    # Both strings start at their right ends (Z in row 1, Y in row 2) and end at S on the right.
    set joins {
        2.6 1 3  66.3 3 4  2.6 4 6  66.3 6 7  2.6 7 9  66.3 9 10  2.6 10 12  66.3 12 13
        2.6 13 15  66.3 15 16  2.6 16 18  66.3 18 19  2.6 19 21  66.3 21 22  2.6 22 24
        3.6 2 5  67.0 5 8  3.6 8 11  67.0 11 14  3.6 14 17  67.0 17 20  3.6 20 23
    }
    set s_rows {23 24}

    # Draw the divider, dummies shorted to VSS
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set y [expr {46.5 - $row}]
        segment R$row $y
        if {[lindex $rows $row] eq "dummy"} {
            m1h $y 2.2 67.8
            v1 2.6 $y h
            m2h $y 1.0 2.6
            v2 1.0 $y
        }
    }
    foreach {x upper lower} $joins {
        v1 $x [expr {46.5 - $upper}] h
        v1 $x [expr {46.5 - $lower}] h
        m2v $x [expr {46.5 - $upper}] [expr {46.5 - $lower}]
    }

    # Route S to the pair
    lassign $s_rows upper lower
    v1 66.3 [expr {46.5 - $upper}] h
    v1 66.3 [expr {46.5 - $lower}] h
    m2v 66.3 [expr {46.5 - $upper}] 20.3
    m2h 20.3 34.5 66.3
    v2 34.5 20.3
    m3v 34.5 [gy Minp] 20.3

    # Route Y and Z to the top edge
    v1 66.3 45.5 h
    m2v 66.3 45.5 47.87
    v1 67.6 44.5 h
    m2v 67.6 44.5 47.3
    v2 67.6 47.3
    m3h 47.3 58.5 67.6
    m3v 58.5 47.3 47.8

    # Route VCM from the top edge
    m3v 35.5 [gy Minn] 47.8

    # Label the pins
    pin VSS metal3 0.4 47.4 1.6 48.0
    pin VDD metal3 3.4 47.4 4.6 48.0
    pin VCM metal3 35.2 47.4 35.8 48.0
    pin Y metal3 58.2 47.4 58.8 48.0
    pin Z metal2 66.0 47.4 66.6 48.0
    pin IB metal3 0.0 0.6 1.0 1.2
    pin EN metal2 0.0 18.85 1.0 19.45
    pin C metal2 69.4 9.88 70.0 10.48

    writeall force
    gds write nerasdm_schmitt.gds
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm_schmitt.gds"
quit -noprompt
