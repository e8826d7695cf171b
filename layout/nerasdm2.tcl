# nerasdm2 macro layout

source [file join [file dirname [info script]] draw.tcl]

# Blocks, all in um of the macro
#   core 2  153.04 x 153.56  at 0 0, mirrored, so that its ports face the bias
#   bias    44.4 x 77.8      at 156.54 3, in a column between the cores, over a channel for PD1, PD2
#                            and their antenna diodes
#   core 1  153.04 x 153.56  at 204.44 0
# Each 3.5 um gap holds the channel's jumpers, its two supply feeds and its VCM and reference drops.
# Every wire of VCM, VREFP and VREFN is drawn twice, mirrored about the column's centre line, so that the
# paths from each pin to the two cores are of equal length.

set width 357.48
set height 153.56
set centre [expr {$width / 2.0}]
set x_bias 156.54
set y_bias 3.0

# Mirror an x about the column's centre line
proc mirror {x} {
    global width
    return [expr {$width - $x}]
}

# Paint a box on the right of the centre line and its mirror image on the left
proc both {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [mirror $x1] $y1 [mirror $x2] $y2
}

if {[catch {
    load nerasdm2
    puts "drawing nerasdm2"

    place nerasdm_core xcore2 0 0
    select cell xcore2
    sideways
    lassign [place nerasdm_bias xbias $x_bias $y_bias] - - - bias_top
    place nerasdm_core xcore1 204.44 0

    # Set the right gap's columns, mirrored in the left gap
    # Metal3 keeps 1.4 um from the bias's capacitor plates, which reach 0.34 um from its right edge.
    set gap 200.94
    set core 204.44
    set x_jog 202.5
    set x_vss 202.5
    set x_vdd 203.8
    set x_vcm 204.8
    set x_refp 201.45
    set x_refn 202.25

    # EN, IBOTA and IBCMP across each gap, down the bias's lift of 3 um on metal3 jogs
    both metal2 [expr {$gap - 0.2}] 25.75 [expr {$x_jog + 0.2}] 26.25
    both metal3 [expr {$x_jog - 0.2}] 22.8 [expr {$x_jog + 0.2}] 26.2
    both metal2 [expr {$x_jog - 0.2}] 22.75 [expr {$core + 0.2}] 23.25
    both metal2 [expr {$gap - 0.2}] 68.75 [expr {$x_vcm + 0.2}] 69.25
    both metal3 [expr {$x_vcm - 0.2}] 65.8 [expr {$x_vcm + 0.2}] 69.2
    both metal2 [expr {$x_vcm - 0.2}] 65.75 [expr {$core + 0.2}] 66.25
    both metal3 [expr {$gap - 0.2}] 3.6 [expr {$x_jog + 0.3}] 4.2
    both metal3 [expr {$x_jog - 0.3}] 0.6 [expr {$x_jog + 0.3}] 4.2
    both metal3 [expr {$x_jog - 0.3}] 0.6 [expr {$core + 0.2}] 1.2
    foreach x [list $x_jog [mirror $x_jog]] {
        via_at via2 $x 26.0 0.4
        via_at via2 $x 23.0 0.4
    }
    foreach x [list $x_vcm [mirror $x_vcm]] {
        via_at via2 $x 69.0 0.4
        via_at via2 $x 66.0 0.4
    }

    # Supply stripes over the macro's height, on the bias's own
    set vss_stripe [list [expr {$x_bias + 0.2}] [expr {$x_bias + 1.8}]]
    set vdd_stripe [list [expr {$x_bias + 2.4}] [expr {$x_bias + 4.0}]]
    pin VSS metal4 [lindex $vss_stripe 0] 0 [lindex $vss_stripe 1] $height
    pin VDD metal4 [lindex $vdd_stripe 0] 0 [lindex $vdd_stripe 1] $height
    port VDD use power
    port VSS use ground

    # Supply bars across the column above the bias, joined to the stripes
    set y_vdd_bar [expr {$bias_top + 1.6}]
    set y_vss_bar [expr {$bias_top + 3.4}]
    supply_bars $vss_stripe $vdd_stripe $y_vss_bar $y_vdd_bar [list [mirror $x_vss] $x_vss] \
        [list [mirror $x_vdd] $x_vdd]

    # Supply feeds down each gap to the core's supply tracks
    supply_feeds $x_vss $x_vdd $core $y_vss_bar $y_vdd_bar
    supply_feeds [mirror $x_vss] [mirror $x_vdd] [mirror $core] $y_vss_bar $y_vdd_bar

    # Reference pins on the top edge, each on a trunk that ends on the centre line
    set y_refn 145.0
    set y_refp 143.0
    set y_vcm 141.0
    pin VREFN metal2 [expr {$centre - 0.3}] [expr {$height - 1.0}] [expr {$centre + 0.3}] $height
    paint_box metal2 [expr {$centre - 0.3}] [expr {$y_refn - 0.3}] [expr {$centre + 0.3}] $height
    pin VREFP metal3 [expr {$centre + 3.7}] [expr {$height - 1.0}] [expr {$centre + 4.3}] $height
    paint_box metal3 [expr {$centre + 3.7}] 147.0 [expr {$centre + 4.3}] $height
    wire metal3 0.6 [expr {$centre + 4.0}] 147.0 $centre 147.0 $centre $y_refp
    via_at via2 $centre $y_refp 0.4
    pin VCM metal4 [expr {$centre - 4.3}] [expr {$height - 1.0}] [expr {$centre - 3.7}] $height
    paint_box metal4 [expr {$centre - 4.3}] 149.0 [expr {$centre - 3.7}] $height
    wire metal4 0.6 [expr {$centre - 4.0}] 149.0 $centre 149.0 $centre $y_vcm
    up_to_metal4 $centre $y_vcm

    # Split each reference at the centre line into mirrored branches to the gaps
    foreach y [list $y_refn $y_refp $y_vcm] x [list $x_refn $x_refp $x_vcm] {
        paint_box metal2 [mirror $x] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    }

    # VCM down each gap to the core's port
    both metal3 [expr {$x_vcm - 0.2}] 78.95 [expr {$x_vcm + 0.2}] [expr {$y_vcm + 0.3}]
    both metal2 [expr {$x_vcm - 0.2}] 78.95 [expr {$core + 0.2}] 79.45
    foreach x [list $x_vcm [mirror $x_vcm]] {
        via_at via2 $x $y_vcm 0.4
        via_at via2 $x 79.2 0.4
    }

    # VREFP and VREFN down each gap on metal4 and along the core's bottom to its driver
    # VREFP joins the driver's metal4 riser from below, VREFN passes over the top of that riser to its own.
    foreach x [list $x_refp [mirror $x_refp]] { up_to_metal4 $x $y_refp }
    foreach x [list $x_refn [mirror $x_refn]] { up_to_metal4 $x $y_refn }
    both metal4 [expr {$x_refp - 0.25}] 0.45 [expr {$x_refp + 0.25}] [expr {$y_refp + 0.3}]
    both metal4 [expr {$x_refp - 0.25}] 0.45 [expr {$core + 83.075}] 0.95
    both metal4 [expr {$x_refn - 0.25}] 19.8 [expr {$x_refn + 0.25}] [expr {$y_refn + 0.3}]
    both metal4 [expr {$x_refn - 0.25}] 19.8 [expr {$core + 85.065}] 20.3
    both metal4 [expr {$core + 84.565}] 19.3 [expr {$core + 85.065}] 20.3

    # VIN from the top edge into each core's port
    paint_box metal2 [expr {$core - 0.8}] 151.58 [expr {$core + 0.2}] $height
    paint_box metal2 [mirror [expr {$core - 0.8}]] 151.58 [mirror [expr {$core + 0.2}]] $height
    pin VIN1 metal2 [expr {$core - 0.8}] [expr {$height - 1.0}] $core $height
    pin VIN2 metal2 [mirror $core] [expr {$height - 1.0}] [mirror [expr {$core - 0.8}]] $height

    # Outputs on the cores' own ports
    pin OUT1 metal2 [expr {$core + 131.93}] 0 [expr {$core + 132.53}] 0.6
    pin OUT2 metal2 [mirror [expr {$core + 132.53}]] 0 [mirror [expr {$core + 131.93}]] 0.6

    # PD1 and PD2 down to the bottom edge
    pd_pin PD1 [expr {$x_bias + 14.0}] $y_bias
    pd_pin PD2 [expr {$x_bias + 8.44}] $y_bias

    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"

    save nerasdm2
    gds write nerasdm2.gds
    lef write nerasdm2.lef -hide
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm2.gds and nerasdm2.lef"
quit -noprompt
