# Drawing primitives

# Coordinates in um, on the 5 nm grid
proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Contact or via centred at x y; Magic paints both of its metals
proc via_at {layer x y width {height ""}} {
    if {$height eq ""} { set height $width }
    set half_x [expr {$width / 2.0}]
    set half_y [expr {$height / 2.0}]
    paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Vias of the sizes that pass DRC here, stacked from metal1 up to the named metal
proc stack {x y top} {
    via_at via1 $x $y 0.26 0.32
    if {$top eq "metal2"} return
    via_at via2 $x $y 0.4
    if {$top eq "metal3"} return
    via_at via3 $x $y 0.5
}

# Manhattan wire of one width through the points x1 y1 x2 y2 ...
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} { error "wire on $layer bends diagonally at $x1 $y1" }
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Labelled port on metal
proc pin {net layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
}

# Rectangles of a generated cell by layer, in um about the cell's own origin
proc cell_rects {def} {
    global parsed
    if {![info exists parsed]} { set parsed {} }
    if {[dict exists $parsed $def]} { return [dict get $parsed $def] }
    writeall force $def
    set stream [open $def.mag]
    set rects {}
    set layer ""

    # A cell without contacts is written in lambda, with no magscale line
    set per_um 100.0
    foreach line [split [read $stream] \n] {
        if {[lindex $line 0] eq "magscale"} { set per_um [expr {100.0 * [lindex $line 2] / [lindex $line 1]}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            set scaled {}
            foreach value [lrange $line 1 4] { lappend scaled [expr {$value / $per_um}] }
            dict lappend rects $layer $scaled
        }
    }
    close $stream
    dict set parsed $def $rects
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shifted {rects dx dy} {
    set out {}
    foreach rect [lsort -real -index 0 $rects] {
        lassign $rect a b c d
        lappend out [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $out
}

# Place a kit device from its generator with its lower left at x y; return its rectangles in place,
# by layer, each list sorted by x
proc generate {instance model x y parameters} {
    box [um $x] [um $y] [um $x] [um $y]
    set defaults [sky130::${model}_defaults]
    foreach {key value} $parameters { dict set defaults $key $value }
    magic::gencell sky130::$model $instance {*}$defaults

    # Some generated cells land off the box, so move each one to its place
    select cell $instance
    move to [um $x] [um $y]
    set rects [cell_rects [instance list celldef $instance]]
    set all {}
    dict for {layer list} $rects { lappend all {*}$list }
    lassign [bounds $all] x1 y1
    set placed {}
    dict for {layer list} $rects { dict set placed $layer [shifted $list [expr {$x - $x1}] [expr {$y - $y1}]] }
    return $placed
}

# Place a saved cell with its lower left at x y; return its bounds in place
proc place {cell instance x y} {
    box [um $x] [um $y] [um $x] [um $y]
    select cell [getcell $cell child ll]
    identify $instance
    select cell $instance
    lassign [box values] a b c d
    return [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
}

# Wires and vias of the usual sizes
proc m1v {x y1 y2} { wire metal1 0.23 $x $y1 $x $y2 }
proc m1h {y x1 x2} { wire metal1 0.26 $x1 $y $x2 $y }
proc m2v {x y1 y2} { wire metal2 0.26 $x $y1 $x $y2 }
proc m2h {y x1 x2} { wire metal2 0.26 $x1 $y $x2 $y }
proc m3v {x y1 y2} { wire metal3 0.4 $x $y1 $x $y2 }
proc m3h {y x1 x2} { wire metal3 0.4 $x1 $y $x2 $y }

proc v1 {x y {along v}} {
    if {$along eq "v"} { via_at via1 $x $y 0.26 0.32 } else { via_at via1 $x $y 0.32 0.26 }
}
proc v2 {x y} { via_at via2 $x $y 0.4 }

# Tap stripe 0.5 um tall
proc stripe {kind x1 x2 y} {
    paint_box $kind $x1 $y $x2 [expr {$y + 0.5}]
    paint_box ${kind}cont [expr {$x1 + 0.1}] [expr {$y + 0.165}] [expr {$x2 - 0.1}] [expr {$y + 0.335}]
    paint_box locali [expr {$x1 + 0.1}] [expr {$y + 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.415}]
}

# Contact a stripe from metal1
proc tie {x y} {
    via_at viali $x $y 0.17
    paint_box metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Join metal2 to metal4 at x y
proc up_to_metal4 {x y} {
    via_at via2 $x $y 0.4
    via_at via3 $x $y 0.5
}

# Supply bars on metal2 across a top cell, each joined to its metal4 stripe
proc supply_bars {vss_stripe vdd_stripe y_vss y_vdd vss_span vdd_span} {
    paint_box metal2 [lindex $vss_span 0] [expr {$y_vss - 0.6}] [lindex $vss_span 1] [expr {$y_vss + 0.6}]
    paint_box metal2 [lindex $vdd_span 0] [expr {$y_vdd - 0.6}] [lindex $vdd_span 1] [expr {$y_vdd + 0.6}]
    foreach offset {0.4 1.2} {
        up_to_metal4 [expr {[lindex $vss_stripe 0] + $offset}] $y_vss
        up_to_metal4 [expr {[lindex $vdd_stripe 0] + $offset}] $y_vdd
    }
}

# Supply feeds 1 um wide from the bars down a gap to a core's supply tracks at its edge
# VSS comes from below its track and VDD from above its own, so that neither crosses the other.
proc supply_feeds {x_vss x_vdd edge y_vss y_vdd} {
    set side [expr {$edge > $x_vss ? 1 : -1}]
    paint_box metal3 [expr {$x_vss - 0.5}] 51.2 [expr {$x_vss + 0.5}] [expr {$y_vss + 0.6}]
    paint_box metal3 [expr {$x_vdd - 0.5}] 52.6 [expr {$x_vdd + 0.5}] [expr {$y_vdd + 0.6}]
    paint_box metal2 [expr {$x_vss - 0.5 * $side}] 51.2 [expr {$edge + 0.2 * $side}] 52.2
    paint_box metal2 [expr {$x_vdd - 0.5 * $side}] 52.6 [expr {$edge + 0.2 * $side}] 53.6
    foreach y [list 51.7 [expr {$y_vss - 0.2}] [expr {$y_vss + 0.2}]] { via_at via2 $x_vss $y 0.4 }
    foreach y [list 53.1 [expr {$y_vdd - 0.2}] [expr {$y_vdd + 0.2}]] { via_at via2 $x_vdd $y 0.4 }
}

# PD pin of a top cell on the bias's PD port, from the bias's lift down to the bottom edge, with the kit's
# antenna diode beside it
proc pd_pin {net x lift} {
    paint_box metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$lift + 0.5}]
    set diode [generate d$net sky130_fd_pr__diode_pw2nd_05v5 [expr {$x + 0.8}] 0.6 {w 0.45 l 0.45}]
    lassign [bounds [dict get $diode viali]] a b c d
    set y [expr {($b + $d) / 2}]
    via_at via1 [expr {($a + $c) / 2}] $y 0.26 0.32
    paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {($a + $c) / 2 + 0.2}] [expr {$y + 0.2}]
    pin $net metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}
