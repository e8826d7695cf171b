# nerasdm core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set cells [file join $root cells]

# Geometry in um
set track_pitch 1.0
set trunk_pitch 1.0
set device_gap 0.8
set channel_margin 0.45
set tap_height 0.5

# Read the schematics

proc read_spice {path} {
    global subckts
    set stream [open $path]
    set lines {}
    foreach line [split [read $stream] \n] {
        set cut [string first " \$ " $line]
        if {$cut >= 0} { set line [string range $line 0 $cut] }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $stream
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt { set name [lindex $words 1]; dict set subckts $name [dict create ports [lrange $words 2 end] lines {}] }
            .ends { set name "" }
            default {
                if {$name ne "" && [string index $line 0] ne "."} {
                    dict with subckts $name { lappend lines $words }
                }
            }
        }
    }
}

# Flatten a subcircuit into {name model nets params} records
proc flatten {cell prefix netmap} {
    global subckts
    set devices {}
    foreach words [dict get $subckts $cell lines] {
        set name [lindex $words 0]
        set nets {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            if {[dict exists $netmap $net]} { lappend mapped [dict get $netmap $net] } else { lappend mapped $prefix$net }
        }

        if {[dict exists $subckts $model]} {
            set inner {}
            foreach port [dict get $subckts $model ports] net $mapped { dict set inner $port $net }
            set child [string tolower [string range $name 1 end]]
            lappend devices {*}[flatten $model $prefix$child. $inner]
        } else {
            lappend devices [list $prefix[string range $name 1 end] $model $mapped $params]
        }
    }
    return $devices
}

# Drawing primitives

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via_at {layer x y width {height ""}} {
    if {$height eq ""} { set height $width }
    set half_x [expr {$width / 2.0}]
    set half_y [expr {$height / 2.0}]
    paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Rectangles of a generated cell, by layer, in um
proc cell_rects {def} {
    global parsed
    if {[dict exists $parsed $def]} { return [dict get $parsed $def] }
    writeall force $def
    set stream [open $def.mag]
    set rects {}
    set layer ""
    foreach line [split [read $stream] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            set scaled {}
            foreach value [lrange $line 1 4] { lappend scaled [expr {$value / 200.0}] }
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

# Place a generated device with its lower left at x y; return its rectangles in place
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

# Blocks
#
# A block is a stack of rows, each with a channel of metal2 tracks below and above it. Every
# terminal drops a stub straight onto the track of its net. Nets that reach more than one
# channel, and the block's ports, run on metal3 trunks at the block's left side.

# Resolve a row entry into a drawn device: name, model, nets d g s, finger width, length, fingers
proc mos_entry {entry supply} {
    global devices
    if {[regexp {^dummy:(\S+):(\S+):(\S+)$} $entry -> model width length]} {
        return [list $entry $model [list $supply $supply $supply] $width $length 1]
    }
    regexp {^(.+?)(?:x(\d+))?$} $entry -> name fingers
    if {$fingers eq ""} { set fingers 1 }
    if {![dict exists $devices $name]} { error "no device $name in the schematic" }
    lassign [dict get $devices $name] model nets params
    lassign $nets d g s b
    if {$b ne $supply} { error "$name: body on $b, expected $supply" }
    set total [expr {[dict get $params w] * [dict get $params m]}]
    set width [expr {$total / $fingers}]
    set length [dict get $params l]
    if {$fingers > 1 && $length < 0.5} { error "$name: short fingers need staggered gate contacts" }
    return [list $entry $model [list $d $g $s] $width $length $fingers]
}

# Nets that a row's terminals bring down and up
proc row_nets {row} {
    global devices
    set down {}
    set up {}
    set kind [lindex $row 0]
    switch -- $kind {
        n - p {
            set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
            lappend down $supply
            foreach entry [lrange $row 1 end] {
                lassign [mos_entry $entry $supply] name model nets
                lassign $nets d g s
                lappend down $s $d
                lappend up $g
            }
        }
        res {
            lappend down VSS
            foreach end [resistor_ends $row] {
                lassign $end net side
                if {$side eq "bottom"} { lappend down $net } else { lappend up $net }
            }
        }
        cap { lappend down [lindex $row 2] [lindex $row 3] }
        pins {
            global pins
            foreach {cell netmap} [lrange $row 1 end] {
                foreach {net x y} [dict get $pins $cell] { lappend down [dict get $netmap $net] }
            }
        }
    }
    return [list [lsort -unique $down] [lsort -unique $up]]
}

# Resistor rows
#
# A row gives its strings as {name from to length} and then its columns, each a string's name or
# dummy. The segments of a string alternate in direction along its columns. LVS merges a string
# into one resistor and never compares bodies, so the count and length here must match the
# schematic by hand; only the extracted netlist shows a difference.

# Nets of each column, {string top bottom}, odd segments with their lower node at the bottom
proc resistor_segments {row} {
    lassign $row kind strings
    set columns [lrange $row 2 end]
    set total {}
    foreach column $columns { if {$column ne "dummy"} { dict incr total $column } }
    set index {}
    set segments {}
    foreach column $columns {
        if {$column eq "dummy"} {
            lappend segments {dummy VSS VSS}
            continue
        }
        lassign [dict get $strings $column] from to
        dict incr index $column
        set number [dict get $index $column]
        set lower [expr {$number == 1 ? $from : "$column.[expr {$number - 1}]"}]
        set upper [expr {$number == [dict get $total $column] ? $to : "$column.$number"}]
        if {$number % 2} {
            lappend segments [list $column $upper $lower]
        } else {
            lappend segments [list $column $lower $upper]
        }
    }
    return $segments
}

# String ends on the pad side that they reach, {net side}
proc resistor_ends {row} {
    lassign $row kind strings
    set ends {}
    foreach segment [resistor_segments $row] {
        lassign $segment string top bottom
        if {$string eq "dummy"} continue
        lassign [dict get $strings $string] from to
        foreach net [list $top $bottom] side {top bottom} {
            if {$net eq $from || $net eq $to} { lappend ends [list $net $side] }
        }
    }
    return $ends
}

proc safe {name} { return [string map {. _ : _} $name] }

# Terminals are {net x y layer direction width}, y at the pad edge that faces the channel

proc draw_mos_row {row x0 y} {
    global device_gap tap_height
    set kind [lindex $row 0]
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set terminals {}
    set x $x0
    set y_device [expr {$y + $tap_height + 0.5}]
    set top $y_device
    foreach entry [lrange $row 1 end] {
        lassign [mos_entry $entry $supply] name model nets width length fingers
        lassign $nets d g s
        set placed [generate [safe $name] $model $x $y_device \
            [list w $width l $length nf $fingers guard 0 topc 1 botc 0]]

        # source and drain columns alternate, sources at the ends
        set column 0
        foreach rect [dict get $placed $contact] {
            lassign $rect a b c
            set net [expr {$column % 2 ? $d : $s}]
            lappend terminals [list $net [expr {($a + $c) / 2}] $b metal1 down [expr {$c - $a + 0.06}]]
            incr column
        }

        # gates joined above the fingers
        set gates [dict get $placed polycont]
        lassign [bounds $gates] a b c e
        if {[llength $gates] > 1} {
            paint_box metal1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$e + 0.03}]
            set stub 0.26
        } else {
            set stub [expr {min($c - $a + 0.06, 0.26)}]
        }
        lappend terminals [list $g [expr {($a + $c) / 2}] $e metal1 up $stub]

        set all {}
        dict for {layer rects} $placed { lappend all {*}$rects }
        lassign [bounds $all] a b c e
        set top [expr {max($top, $e)}]
        set x [expr {$c + $device_gap}]
    }
    set x_end [expr {$x - $device_gap}]

    # tap stripes below and above the devices, joined at their left ends
    set tap [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
    set y_top [expr {$top + 0.4}]
    foreach y_tap [list $y $y_top] {
        paint_box $tap [expr {$x0 - 1.6}] $y_tap [expr {$x_end + 0.3}] [expr {$y_tap + $tap_height}]
        paint_box ${tap}cont [expr {$x0 - 1.5}] [expr {$y_tap + 0.165}] [expr {$x_end + 0.2}] [expr {$y_tap + 0.335}]
        paint_box locali [expr {$x0 - 1.5}] [expr {$y_tap + 0.085}] [expr {$x_end + 0.2}] [expr {$y_tap + 0.415}]
        via_at viali [expr {$x0 - 1.0}] [expr {$y_tap + 0.25}] 0.17
    }
    paint_box metal1 [expr {$x0 - 1.115}] [expr {$y + 0.105}] [expr {$x0 - 0.885}] [expr {$y_top + 0.395}]
    lappend terminals [list $supply [expr {$x0 - 1.0}] [expr {$y + 0.395}] metal1 down 0.23]
    set top [expr {$y_top + $tap_height}]
    if {$kind eq "p"} {
        paint_box nwell [expr {$x0 - 2.0}] [expr {$y - 0.4}] [expr {$x_end + 0.7}] [expr {$top + 0.4}]
    }
    return [list $terminals $top $x_end]
}

proc draw_resistor_row {row x0 y} {
    lassign $row kind strings
    set names [dict keys $strings]
    set dummy_length [lindex [dict get $strings [lindex $names 0]] 2]
    set terminals {}
    set pads {}
    set top $y
    set x $x0
    set column 0
    foreach segment [resistor_segments $row] {
        lassign $segment string top_net bottom_net
        set length [expr {$string eq "dummy" ? $dummy_length : [lindex [dict get $strings $string] 2]}]
        set placed [generate resistor_$column sky130_fd_pr__res_high_po_0p35 $x $y [list l $length nx 1 guard 0]]
        lassign [lsort -real -index 1 [dict get $placed viali]] bottom_pad top_pad
        if {$string eq "dummy"} {
            # short the dummy and tie it down
            lassign $bottom_pad a b c
            lassign $top_pad - - - e
            paint_box metal1 [expr {$a - 0.03}] $b [expr {$c + 0.03}] $e
            lappend terminals [list VSS [expr {($a + $c) / 2}] $b metal1 down 0.25]
        } else {
            set track [lsearch -exact $names $string]
            dict lappend pads $top_net [list $top_pad $track top]
            dict lappend pads $bottom_net [list $bottom_pad $track bottom]
        }
        lassign [bounds [dict get $placed metal1]] a b c e
        set top [expr {max($top, $e)}]
        set x [expr {$x + 1.0}]
        incr column
    }

    # ends down or up to the channels, inner nodes jumped on metal2 within the pads
    foreach end [resistor_ends $row] {
        lassign $end net side
        foreach pad [dict get $pads $net] {
            lassign $pad rect track pad_side
            if {$pad_side ne $side} continue
            lassign $rect a b c e
            if {$side eq "bottom"} {
                lappend terminals [list $net [expr {($a + $c) / 2}] $b metal1 down 0.25]
            } else {
                lappend terminals [list $net [expr {($a + $c) / 2}] $e metal1 up 0.25]
            }
        }
    }
    dict for {net list} $pads {
        if {[llength $list] != 2 || [string first . $net] < 0 || [lindex [split $net .] 0] ni $names} continue
        lassign $list first second
        lassign $first pad_a track side
        lassign $second pad_b - other_side
        if {$side ne $other_side} { error "resistor node $net joins a top and a bottom pad" }
        lassign $pad_a a b c e
        set y_track [expr {($b + $e) / 2 + ($track - ([llength $names] - 1) / 2.0) * 0.5}]
        set x_a [expr {($a + $c) / 2}]
        set x_b [expr {([lindex $pad_b 0] + [lindex $pad_b 2]) / 2}]
        paint_box metal2 $x_a [expr {$y_track - 0.13}] $x_b [expr {$y_track + 0.13}]
        via_at via1 $x_a $y_track 0.32
        via_at via1 $x_b $y_track 0.32
    }
    return [list $terminals $top [expr {$x - 1.0}]]
}

# Whether a metal4 rectangle lies over a capacitor's top plate
proc on_plate {rect plates} {
    lassign $rect a - c
    foreach plate $plates { if {$a >= [lindex $plate 0] && $c <= [lindex $plate 2]} { return 1 } }
    return 0
}

proc draw_cap_row {row x0 y} {
    lassign $row kind name top_net bottom_net parameters
    set placed [generate [safe $name] sky130_fd_pr__cap_mim_m3_1 $x0 [expr {$y + 2.0}] $parameters]
    set all {}
    dict for {layer rects} $placed { lappend all {*}$rects }
    lassign [bounds $all] left bottom right top
    set plates [dict get $placed mimcapcontact]
    set y_terminal [expr {$bottom - 1.6}]

    if {[llength $plates] == 1} {
        # single unit: both plates straight down
        lassign [lindex $plates 0] a b c
        set x_top [expr {($a + $c) / 2}]
        paint_box metal4 [expr {$x_top - 0.4}] $y_terminal [expr {$x_top + 0.4}] [expr {$b + 0.4}]
        lassign [bounds [dict get $placed via3]] a b c
        set x_bottom [expr {($a + $c) / 2}]
        paint_box metal4 [expr {$x_bottom - 0.3}] $y_terminal [expr {$x_bottom + 0.3}] [expr {$b + 0.4}]
        return [list [list [list $top_net $x_top $y_terminal metal4 down 0.8] \
            [list $bottom_net $x_bottom $y_terminal metal4 down 0.6]] $top $right]
    }

    # array: top plates joined above, bottom plates below, the top plates' strap down the right side
    set top_stubs {}
    set bottom_stubs {}
    foreach rect [dict get $placed metal4] {
        lassign $rect a b c e
        if {abs($e - $top) < 0.01 && [on_plate [list $a $b $c] $plates]} { lappend top_stubs $rect }
        if {abs($b - $bottom) < 0.01 && ![on_plate [list $a $b $c] $plates]} { lappend bottom_stubs $rect }
    }
    set x_strap [expr {$right + 1.2}]
    lassign [bounds $top_stubs] a - c
    paint_box metal4 $a [expr {$top + 0.5}] [expr {$x_strap + 0.4}] [expr {$top + 1.3}]
    foreach rect $top_stubs { lassign $rect a b c e; paint_box metal4 $a $e $c [expr {$top + 0.5}] }
    paint_box metal4 [expr {$x_strap - 0.4}] $y_terminal [expr {$x_strap + 0.4}] [expr {$top + 1.3}]
    lassign [bounds $bottom_stubs] a - c
    set x_bottom [expr {($a + $c) / 2}]
    paint_box metal4 $a [expr {$bottom - 1.3}] $c [expr {$bottom - 0.5}]
    foreach rect $bottom_stubs { lassign $rect a b c e; paint_box metal4 $a [expr {$bottom - 0.5}] $c $b }
    paint_box metal4 [expr {$x_bottom - 0.4}] $y_terminal [expr {$x_bottom + 0.4}] [expr {$bottom - 1.3}]
    return [list [list [list $top_net $x_strap $y_terminal metal4 down 0.8] \
        [list $bottom_net $x_bottom $y_terminal metal4 down 0.8]] [expr {$top + 1.3}] [expr {$x_strap + 0.4}]]
}

# Drawn blocks side by side, their pins down to the channel
proc draw_pins_row {row x0 y} {
    global pins
    set terminals {}
    set top $y
    set x $x0
    foreach {cell netmap} [lrange $row 1 end] {
        box [um $x] [um [expr {$y + 1.0}]] [um $x] [um [expr {$y + 1.0}]]
        getcell $cell
        lassign [box values] a b c e
        lassign [dict get $pins $cell.bounds] left bottom
        set dx [expr {$a / 200.0 - $left}]
        set dy [expr {$b / 200.0 - $bottom}]
        foreach {net x_pin y_pin} [dict get $pins $cell] {
            lappend terminals [list [dict get $netmap $net] [expr {$x_pin + $dx}] [expr {$y_pin + $dy}] metal3 down 0.4]
        }
        set top [expr {max($top, $e / 200.0)}]
        set x [expr {$c / 200.0 + 4.0}]
    }
    return [list $terminals $top [expr {$x - 4.0}]]
}

# Stub and via from a terminal to its track
proc connect {terminal y_track} {
    lassign $terminal net x y layer direction width
    set half [expr {$width / 2.0}]
    set far [expr {$direction eq "down" ? $y_track - 0.13 : $y_track + 0.13}]
    switch -- $layer {
        metal1 {
            paint_box metal1 [expr {$x - $half}] [expr {min($y, $far)}] [expr {$x + $half}] [expr {max($y, $far)}]
            via_at via1 $x $y_track 0.26 0.32
        }
        metal3 {
            paint_box metal3 [expr {$x - 0.2}] [expr {$y_track - 0.2}] [expr {$x + 0.2}] $y
            via_at via2 $x $y_track 0.4
        }
        metal4 {
            set y_via [expr {$y_track + 1.0}]
            paint_box metal4 [expr {$x - $half}] [expr {$y_via - 0.3}] [expr {$x + $half}] $y
            via_at via3 $x $y_via 0.5
            paint_box metal3 [expr {$x - 0.25}] [expr {$y_track - 0.2}] [expr {$x + 0.25}] [expr {$y_via + 0.25}]
            via_at via2 $x $y_track 0.4
        }
    }
}

proc draw_block {cell rows ports} {
    global track_pitch trunk_pitch channel_margin pins
    load $cell
    puts "drawing $cell: [llength $rows] rows"

    # nets of each channel, two channels a row
    set channels {}
    foreach row $rows { lappend channels {*}[row_nets $row] }
    set count {}
    foreach nets $channels { foreach net $nets { dict incr count $net } }
    set trunks $ports
    dict for {net number} $count { if {$number > 1 && $net ni $trunks} { lappend trunks $net } }
    set trunk_x {}
    foreach net $trunks { dict set trunk_x $net [expr {0.6 + [dict size $trunk_x] * $trunk_pitch}] }
    set x_rows [expr {0.6 + [llength $trunks] * $trunk_pitch + 2.5}]

    # rows from the bottom, each between its two channels
    set y 0.0
    set tracks {}
    set index 0
    foreach row $rows {
        foreach side {down up} {
            set nets [lindex $channels $index]
            set y_tracks {}
            set y0 [expr {$side eq "down" ? $y : $y + 0.3}]
            foreach net $nets {
                dict set y_tracks $net [expr {$y0 + $channel_margin + 0.13 + [dict size $y_tracks] * $track_pitch}]
            }
            set height [expr {2 * $channel_margin + 0.26 + max([llength $nets] - 1, 0) * $track_pitch}]
            if {$side eq "down"} {
                set below $y_tracks
                set y_body [expr {$y + $height}]
                switch -- [lindex $row 0] {
                    n - p { set result [draw_mos_row $row $x_rows $y_body] }
                    res { set result [draw_resistor_row $row $x_rows $y_body] }
                    cap { set result [draw_cap_row $row $x_rows $y_body] }
                    pins { set result [draw_pins_row $row $x_rows $y_body] }
                }
                lassign $result terminals top
                set y $top
            } else {
                set above $y_tracks
                set y [expr {$y0 + $height}]
            }
            incr index
        }
        foreach terminal $terminals {
            set net [lindex $terminal 0]
            set side [expr {[lindex $terminal 4] eq "down" ? "below" : "above"}]
            set y_track [dict get [set $side] $net]
            connect $terminal $y_track
            dict lappend tracks [list $y_track $net] [lindex $terminal 1]
        }
    }

    # tracks, tied to their trunks
    set trunk_ys {}
    dict for {key xs} $tracks {
        lassign $key y_track net
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $trunk_x $net]} {
            set x1 [expr {[dict get $trunk_x $net] - 0.2}]
            via_at via2 [dict get $trunk_x $net] $y_track 0.4
            dict lappend trunk_ys $net $y_track
        } elseif {[llength $xs] < 2} {
            error "$cell: net $net has one terminal"
        }
        paint_box metal2 [expr {$x1 - 0.13}] [expr {$y_track - 0.13}] [expr {$x2 + 0.13}] [expr {$y_track + 0.13}]
    }

    # trunks, ports down to the block's edge and labelled there
    set pins_here {}
    foreach net $trunks {
        set x [dict get $trunk_x $net]
        set ys [dict get $trunk_ys $net]
        set y1 [expr {$net in $ports ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.2}]
        paint_box metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net in $ports} {
            box [um [expr {$x - 0.2}]] [um 0] [um [expr {$x + 0.2}]] [um 0.4]
            label $net c metal3
            port make
            lappend pins_here $net $x 0.0
        }
    }
    dict set pins $cell $pins_here
    select top cell
    lassign [box values] a b
    dict set pins $cell.bounds [list [expr {$a / 200.0}] [expr {$b / 200.0}]]
    puts "$cell: [llength $trunks] trunks, top at [format %.2f $y] um"
    save $cell
}

# Read the blocks, each flattened with its own ports
set subckts {}
foreach name {nerasdm_core nerasdm_integrator nerasdm_ota nerasdm_schmitt nerasdm_driver} {
    read_spice [file join $cells $name.sp]
}
set devices {}
foreach {cell prefix} {nerasdm_integrator "" nerasdm_schmitt schmitt. nerasdm_driver driver.} {
    set netmap {}
    foreach port [dict get $subckts $cell ports] { dict set netmap $port $port }
    foreach device [flatten $cell $prefix $netmap] {
        lassign $device name model nets params
        dict set devices $name [list $model $nets [dict merge {m 1} $params]]
    }
}
puts "read [dict size $devices] devices"
set pins {}
set parsed {}

# Integrator: OTA mirrors and switches, input pair, loads, resistors, Miller and integrating capacitors
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set integrator_rows [list \
    {n ota.MSx9 ota.MB ota.MTx3 net.MIN net.MF net.MIVN net.MS1 net.MS2} \
    [list n dummy:$nfet:8:3 ota.M1A ota.M2A ota.M2B ota.M1B dummy:$nfet:8:3] \
    [list n dummy:$nfet:8:3 ota.M2C ota.M1C ota.M1D ota.M2D dummy:$nfet:8:3] \
    [list p dummy:$pfet:3:7 ota.M5Ax6 ota.M3A ota.M4A ota.M4B ota.M3B ota.M5Bx6 dummy:$pfet:3:7 ota.MP net.MIVP] \
    [list res {rin {VIN net.input 58.58} rf {Z net.feedback 58.58} rz {ota.first ota.zero 75.4}} \
        dummy {*}[lrepeat 16 rin rf] dummy rz] \
    {cap ota.CC ota.zero YOTA {w 30 l 30}} \
    {cap net.C X Y {w 24 l 24 nx 4 ny 2 bconnect 1 tconnect 1}}]

# Schmitt trigger: pair and mirrors, loads, then the divider with Ra between pairs of Rb
set schmitt_rows [list \
    {n schmitt.Mdiode schmitt.Mtailx2 schmitt.Minp schmitt.Minn schmitt.Msinkd schmitt.Msink
        schmitt.Moutn schmitt.Menn schmitt.Moffd schmitt.Moffb} \
    {p schmitt.Mdiodel schmitt.Mdioder schmitt.Mcrossl schmitt.Mcrossr schmitt.Mpull schmitt.Mturn
        schmitt.Mheader schmitt.Moutp schmitt.Menp schmitt.Moffl schmitt.Moffr} \
    [list res {ra {Y schmitt.S 61.775} rb {Z schmitt.S 61.775}} dummy {*}[lrepeat 8 rb ra rb] dummy]]

# Driver: NMOS row, PMOS row
set driver_rows {
    {n driver.Mcbn driver.Menn driver.Mhrn1 driver.Mhrn2 driver.Mlrn1 driver.Mlrn2
        driver.Mhon1 driver.Mhon2 driver.Mlon1 driver.Mlon2 driver.Mhbn driver.Mhgn driver.Mlbn driver.Mlgn
        driver.Mhd1n driver.Mhd2n driver.Mld1n driver.Mld2n driver.Mhighn driver.Mlown driver.Mparkn driver.Moutn}
    {p driver.Mcbp driver.Menp driver.Mhrp1 driver.Mhrp2 driver.Mlrp1 driver.Mlrp2
        driver.Mhop1 driver.Mhop2 driver.Mlop1 driver.Mlop2 driver.Mhbp driver.Mhgp driver.Mlbp driver.Mlgp
        driver.Mhd1p driver.Mhd2p driver.Mld1p driver.Mld2p driver.Mhighp driver.Mlowp driver.Mparkp driver.Moutp}
}

# Core: Schmitt trigger and driver side by side under the integrator
set core_rows {
    {pins nerasdm_schmitt {VDD VDD VSS VSS Y Y Z Z VCM VCM C C IB IBCMP EN EN}
        nerasdm_driver {VDD VDD VSS VSS C C EN EN VREFP VREFP VREFN VREFN VCM VCM Z Z OUT OUT}}
    {pins nerasdm_integrator {VDD VDD VSS VSS VIN VIN Z Z VCM VCM Y Y YOTA Y IB IBOTA EN EN}}
}

# Draw and write
# Magic drops the resistor implant from cells that it writes a second time in one session,
# so only the core is written here; make writes the integrator from its saved view.
if {[catch {
    foreach {cell rows} [list nerasdm_integrator $integrator_rows nerasdm_schmitt $schmitt_rows \
            nerasdm_driver $driver_rows] {
        draw_block $cell $rows [dict get $subckts $cell ports]
    }
    draw_block nerasdm_core $core_rows [dict get $subckts nerasdm_core ports]
    gds write nerasdm_core.gds
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm_core.gds"
quit -noprompt
