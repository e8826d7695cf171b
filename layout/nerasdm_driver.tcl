# nerasdm feedback driver layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] devices.tcl]

# Look up strips, pads and edges
proc right_edge {name} { global devices; return [lindex [dict get $devices $name box] 2] }

# Draw wires and vias of the usual sizes
proc m4v {x y1 y2} { wire metal4 0.5 $x $y1 $x $y2 }

proc v3 {x y} { via_at via3 $x $y 0.5 }

# Stack from metal1 to metal3 or metal4
proc up3 {x y} { v1 $x $y; v2 $x $y }
proc up4 {x y} { v1 $x $y; v2 $x $y; v3 $x $y }

# Place a gate column
# The PMOS sits in the upper row with its gate pad down, the NMOS in the lower row with its gate
# pad up, shifted so that both right-hand strips share one x. The gate runs on metal1 between the
# pads, and the column's output on metal2 in the gap to its right.

set p_pad 12.5
set n_pad 4.3

proc column {pname pmodel pw pl nname nmodel nw nl x {joined 1}} {
    global p_pad n_pad
    set shift [expr {($pl + 0.615) - ($nl + 0.435)}]
    mos $pname $pmodel $x [expr {$p_pad - 0.18}] $pw $pl bottom
    mos $nname $nmodel [expr {$x + $shift}] [expr {$n_pad - $nw - 0.405}] $nw $nl top
    if {$joined} { m1v [expr {([gx $pname] + [gx $nname]) / 2.0}] $n_pad $p_pad }
}

# Find a column's gate and output lines
proc gate_x {pname nname} { return [expr {([gx $pname] + [gx $nname]) / 2.0}] }
proc out_x {pname} { return [expr {[right_edge $pname] + 0.45}] }

# Join a column's drains on its output line
proc output {pname nname {index 1}} {
    set x [out_x $pname]
    set y_p [low_end $pname $index]
    set y_n [high_end $nname $index]
    v1 [sx $pname $index] $y_p
    m2h $y_p [sx $pname $index] $x
    v1 [sx $nname $index] $y_n
    m2h $y_n [sx $nname $index] $x
    m2v $x $y_n $y_p
}

# Run a metal3 track from an output line to gate lines
proc track {y from args} {
    v2 $from $y
    set xs [list $from]
    foreach x $args {
        v1 $x $y
        v2 $x $y
        lappend xs $x
    }
    m3h $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

load nerasdm_driver
puts "drawing nerasdm_driver"

if {[catch {
    set devices {}
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # Place the switches next to the Z pin
    column Mhighp $pfet 4 0.15 Mhighn $nfet 0.42 0.15 2.0 0
    column Mlowp $pfet 0.42 0.15 Mlown $nfet 0.84 0.15 3.99 0
    column Mparkp $pfet 0.42 0.15 Mparkn $nfet 0.42 0.15 5.98 0

    # Place the gate drivers and delays
    column Mhgp $pfet 0.84 0.35 Mhgn $nfet 0.42 0.15 7.97
    column Mhbp $pfet 0.84 0.35 Mhbn $nfet 0.42 0.15 10.16
    column Mhd1p $pfet 0.42 1 Mhd1n $nfet 0.42 1 12.35
    column Mhd2p $pfet 0.42 1 Mhd2n $nfet 0.42 1 15.19
    column Mlgp $pfet 0.84 0.35 Mlgn $nfet 0.42 0.15 18.03
    column Mlbp $pfet 0.84 0.35 Mlbn $nfet 0.42 0.15 20.22
    column Mld1p $pfet 0.42 1 Mld1n $nfet 0.42 1 22.41
    column Mld2p $pfet 0.42 1 Mld2n $nfet 0.42 1 25.25

    # Place the break-before-make NORs
    column Mhop1 $pfet 1 0.35 Mhon1 $nfet 0.42 0.15 28.09
    column Mhop2 $pfet 1 0.35 Mhon2 $nfet 0.42 0.15 30.28
    column Mlop1 $pfet 1 0.35 Mlon1 $nfet 0.42 0.15 32.47
    column Mlop2 $pfet 1 0.35 Mlon2 $nfet 0.42 0.15 34.66

    # Place the NANDs, inverters and buffer
    column Mhrp1 $pfet 0.84 0.35 Mhrn1 $nfet 0.84 0.15 36.85
    column Mhrp2 $pfet 0.84 0.35 Mhrn2 $nfet 0.84 0.15 39.04
    column Mlrp1 $pfet 0.84 0.35 Mlrn1 $nfet 0.84 0.15 41.23
    column Mlrp2 $pfet 0.84 0.35 Mlrn2 $nfet 0.84 0.15 43.42
    column Mcbp $pfet 0.84 0.35 Mcbn $nfet 0.42 0.15 45.61
    column Menp $pfet 0.84 0.35 Menn $nfet 0.42 0.15 47.80
    column Moutp $pfet 1 0.35 Moutn $nfet 0.5 0.15 49.99

    # Draw the tap stripes and well
    stripe psubdiff 1.6 56.0 1.8
    stripe nsubdiff 1.6 54.0 17.3
    paint_box nwell 1.2 12.1 54.4 18.2

    # Tie sources to the stripes
    foreach name {Mhgp Mhbp Mhd1p Mhd2p Mlgp Mlbp Mld1p Mld2p Mhop1 Mlop1 Mhrp1 Mhrp2 Mlrp1 Mlrp2
            Mcbp Menp Moutp} {
        drop $name 0 17.55
        tie [sx $name 0] 17.55
    }
    foreach {name index} {Mhgn 0 Mhbn 0 Mhd1n 0 Mhd2n 0 Mlgn 0 Mlbn 0 Mld1n 0 Mld2n 0 Mhon1 0 Mhon2 0
            Mlon1 0 Mlon2 0 Mhrn2 1 Mlrn2 1 Mcbn 0 Menn 0 Moutn 0} {
        drop $name $index 2.05
        tie [sx $name $index] 2.05
    }

    # Run supplies to the top edge
    tie 53.5 17.55
    up3 53.5 17.55
    m3v 53.5 17.55 20.2
    tie 55.5 2.05
    up3 55.5 2.05
    m3v 55.5 2.05 20.2

    # Join the series nodes
    foreach {first second} {Mhrn1 Mhrn2 Mlrn1 Mlrn2} {
        drop $first 0 2.75
        drop $second 0 2.75
        m1h 2.75 [sx $first 0] [sx $second 0]
    }
    foreach {first second} {Mhop1 Mhop2 Mlop1 Mlop2} {
        drop $first 1 14.4
        drop $second 0 14.4
        m1h 14.4 [sx $first 1] [sx $second 0]
    }

    # Join the column outputs
    foreach {pname nname} {Mhgp Mhgn Mhbp Mhbn Mhd1p Mhd1n Mhd2p Mhd2n Mlgp Mlgn Mlbp Mlbn Mld1p Mld1n
            Mld2p Mld2n Mhop2 Mhon2 Mlop2 Mlon2 Mhrp1 Mhrn1 Mlrp1 Mlrn1 Mcbp Mcbn Menp Menn Moutp Moutn} {
        output $pname $nname
    }

    # Join the second NOR and NAND halves
    foreach {name other} {Mhon1 Mhon2 Mlon1 Mlon2} {
        v1 [sx $name 1] [high_end $name 1]
        m2h [high_end $name 1] [sx $name 1] [out_x [string map {on op} $other]]
    }
    foreach {name other} {Mhrp2 Mhrp1 Mlrp2 Mlrp1} {
        v1 [sx $name 1] [low_end $name 1]
        m2h [low_end $name 1] [out_x $other] [sx $name 1]
    }

    # Run the mid-channel tracks
    # Nets that do not overlap share a track.
    set ghg [gate_x Mhgp Mhgn]
    set ghb [gate_x Mhbp Mhbn]
    track 5.2 [out_x Mhgp] [gx Mhighn] [gate_x Mhd1p Mhd1n]
    track 5.2 [out_x Mhd1p] [gate_x Mhd2p Mhd2n]
    track 5.2 [out_x Mld1p] [gate_x Mld2p Mld2n]
    track 5.2 [out_x Mhrp1] [gate_x Mhop1 Mhon1]
    track 6.0 [out_x Mlgp] [gx Mlown] [gate_x Mld1p Mld1n]
    track 6.0 [out_x Mld2p] [gate_x Mhop2 Mhon2]
    track 6.0 [out_x Mcbp] [gate_x Mlrp1 Mlrn1]
    track 6.8 [out_x Menp] [gx Mparkn]
    track 8.4 [out_x Mhop2] $ghb
    track 9.2 [out_x Mlop2] [gate_x Mlbp Mlbn]
    track 10.0 [out_x Mhbp] [gx Mhighp] $ghg
    track 10.0 [out_x Mhd2p] [gate_x Mlop2 Mlon2]
    track 10.8 [out_x Mlbp] [gx Mlowp] [gate_x Mlgp Mlgn]
    track 10.8 [out_x Mlrp1] [gate_x Mlop1 Mlon1] [gate_x Moutp Moutn]

    # Reach the switch gates from their tracks
    foreach {name y} {Mhighp 10.0 Mlowp 10.8 Mparkp 11.6} { m1v [gx $name] $y $p_pad }
    foreach {name y} {Mhighn 5.2 Mlown 6.0 Mparkn 6.8} { m1v [gx $name] $n_pad $y }

    # Route C and EN from the left edge
    m3h 7.6 0.2 [gate_x Mcbp Mcbn]
    foreach x [list [gate_x Mhrp1 Mhrn1] [gate_x Mcbp Mcbn]] { up3 $x 7.6 }
    m3h 11.6 0.2 [gate_x Menp Menn]
    foreach x [list [gx Mparkp] [gate_x Mhrp2 Mhrn2] [gate_x Mlrp2 Mlrn2] [gate_x Menp Menn]] { up3 $x 11.6 }

    # Join the switch drains as Z
    foreach name {Mhighp Mlowp Mparkp} {
        drop $name 1 18.5
        v1 [sx $name 1] 18.5
    }
    foreach name {Mhighn Mlown Mparkn} {
        drop $name 1 1.2
        v1 [sx $name 1] 1.2
    }
    set x_z [out_x Mparkp]
    m2h 18.5 [sx Mhighp 1] $x_z
    m2h 1.2 [sx Mhighn 1] $x_z
    m2v $x_z 1.2 18.5
    m2v 3.5 18.5 20.27

    # Join the switch sources on metal4
    foreach {pname nname} {Mhighp Mhighn Mlowp Mlown Mparkp Mparkn} {
        set x [sx $pname 0]
        drop $pname 0 19.2
        up4 $x 19.2
        drop $nname 0 0.7
        up4 $x 0.7
        m4v $x 0.7 19.2
    }
    paint_box metal3 1.4 0.0 [expr {[sx Mhighp 0] + 0.25}] 0.95
    paint_box metal3 [expr {[sx Mlowp 0] - 0.25}] 0.0 5.2 0.95
    m3v [sx Mparkp 0] 19.2 20.2

    # Route OUT to the bottom edge
    m2v [out_x Moutp] 0.13 [high_end Moutn 1]

    # Label the pins
    pin Z metal2 3.2 19.8 3.8 20.4
    pin VCM metal3 [expr {[sx Mparkp 0] - 0.3}] 19.8 [expr {[sx Mparkp 0] + 0.3}] 20.4
    pin VDD metal3 53.2 19.8 53.8 20.4
    pin VSS metal3 55.2 19.8 55.8 20.4
    # Keep pin boxes off the via stacks, which would cut a pin down to the bare metal3 beside them
    pin VREFP metal3 1.4 0.0 2.0 0.6
    pin VREFN metal3 4.6 0.0 5.2 0.6
    pin OUT metal2 [expr {[out_x Moutp] - 0.3}] 0.0 [expr {[out_x Moutp] + 0.3}] 0.6
    pin C metal3 0.0 7.3 0.6 7.9
    pin EN metal3 0.0 11.3 0.6 11.9

    writeall force
    gds write nerasdm_driver.gds
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm_driver.gds"
quit -noprompt
