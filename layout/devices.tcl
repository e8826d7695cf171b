# Device records of the Schmitt trigger and the driver

# Place a kit transistor and keep its terminals
# Diffusion contacts are kept as strips numbered from the left, and the gate contact as one pad.
# Sources and drains leave on the side away from the gate pad, or through a via near the strip's
# end that faces the gate.
proc mos {name model x y w l {gate top} {fingers 1}} {
    global devices
    set top [expr {$gate eq "top"}]
    set placed [generate $name $model $x $y \
        [list w $w l $l nf $fingers guard 0 topc $top botc [expr {!$top}]]]
    set contact [expr {[string match *nfet* $model] ? "ndiffc" : "pdiffc"}]
    set strips {}
    foreach rect [dict get $placed $contact] {
        lassign $rect a b c d
        lappend strips [list [expr {($a + $c) / 2.0}] $b $d]
    }
    dict set devices $name strips $strips
    dict set devices $name pad [bounds [dict get $placed polycont]]
    dict set devices $name gate $gate
    set all {}
    dict for {layer rects} $placed { lappend all {*}$rects }
    dict set devices $name box [bounds $all]
}

# Look up strips and pads
# mos and the Schmitt trigger's load_mos keep a device in the dict devices, its source and drain strips
# as {x y1 y2} and the box of its gate pad.
proc sx {name index} { global devices; return [lindex [dict get $devices $name strips] $index 0] }
proc sy1 {name index} { global devices; return [lindex [dict get $devices $name strips] $index 1] }
proc sy2 {name index} { global devices; return [lindex [dict get $devices $name strips] $index 2] }
proc gx {name} {
    global devices
    lassign [dict get $devices $name pad] a b c d
    return [expr {($a + $c) / 2.0}]
}
proc gy {name} {
    global devices
    lassign [dict get $devices $name pad] a b c d
    return [expr {($b + $d) / 2.0}]
}

# Find a via's place near a strip's end
proc low_end {name index} { return [expr {[sy1 $name $index] + 0.21}] }
proc high_end {name index} { return [expr {[sy2 $name $index] - 0.21}] }

# Run a stub from a strip's end to y
proc drop {name index y} {
    set y1 [sy1 $name $index]
    set y2 [sy2 $name $index]
    if {$y < $y1} { m1v [sx $name $index] $y [expr {$y1 + 0.1}] } else { m1v [sx $name $index] [expr {$y2 - 0.1}] $y }
}
