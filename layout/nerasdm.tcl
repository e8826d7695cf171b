# nerasdm macro layout

source [file join [file dirname [info script]] draw.tcl]

# Blocks, all in um of the macro
#   bias  44.4 wide       at 7 3, over a channel for PD1 and the tie of PD2, its supply stripes on its left
#   core  153.0 x 153.6   at 58.4 0, its references and output on the bottom edge
# Wires between the blocks run on metal2 across and metal3 along the 7 um gap between them.

set width 211.44
set height 153.56
set x_bias 7.0
set y_bias 3.0
set core 58.4

if {[catch {
    load nerasdm
    puts "drawing nerasdm"
    lassign [place nerasdm_bias xbias $x_bias $y_bias] - - bias_right bias_top
    place nerasdm_core xcore $core 0

    # EN, IBOTA and IBCMP across the gap, each down the bias's lift on a metal3 jog
    wire metal2 0.5 [expr {$bias_right - 0.2}] 26.0 53.0 26.0
    v2 53.0 26.0
    wire metal3 0.4 53.0 26.0 53.0 23.0
    v2 53.0 23.0
    wire metal2 0.5 53.0 23.0 [expr {$core + 0.2}] 23.0
    wire metal2 0.5 [expr {$bias_right - 0.2}] 69.0 54.0 69.0
    v2 54.0 69.0
    wire metal3 0.4 54.0 69.0 54.0 66.0
    v2 54.0 66.0
    wire metal2 0.5 54.0 66.0 [expr {$core + 0.2}] 66.0
    wire metal3 0.6 [expr {$bias_right - 0.2}] 3.9 52.0 3.9 52.0 0.9 [expr {$core + 0.2}] 0.9

    # Supply stripes over the macro's height, on the bias's own
    set vss_stripe [list [expr {$x_bias + 0.2}] [expr {$x_bias + 1.8}]]
    set vdd_stripe [list [expr {$x_bias + 2.4}] [expr {$x_bias + 4.0}]]
    pin VSS metal4 [lindex $vss_stripe 0] 0 [lindex $vss_stripe 1] $height
    pin VDD metal4 [lindex $vdd_stripe 0] 0 [lindex $vdd_stripe 1] $height
    port VDD use power
    port VSS use ground

    # Supply bars above the bias, joined to the stripes
    set x_vss 55.3
    set x_vdd 56.6
    set y_vdd_bar [expr {$bias_top + 1.6}]
    set y_vss_bar [expr {$bias_top + 3.4}]
    supply_bars $vss_stripe $vdd_stripe $y_vss_bar $y_vdd_bar [list [lindex $vss_stripe 0] $x_vss] \
        [list [lindex $vdd_stripe 0] $x_vdd]

    # Supply feeds down the gap to the core's supply tracks
    supply_feeds $x_vss $x_vdd $core $y_vss_bar $y_vdd_bar

    # VCM from the left edge, over the bias and down the gap
    set x_vcm 57.6
    set y_vcm 141.0
    paint_box metal2 0 [expr {$y_vcm - 0.25}] $x_vcm [expr {$y_vcm + 0.25}]
    v2 $x_vcm $y_vcm
    wire metal3 0.4 $x_vcm $y_vcm $x_vcm 79.2
    v2 $x_vcm 79.2
    wire metal2 0.5 $x_vcm 79.2 [expr {$core + 0.2}] 79.2

    # VIN from the left edge, over the bias
    paint_box metal2 0 151.58 [expr {$core + 0.4}] 152.18

    # PD2 tied to VDD under the bias
    set x_pd1 [expr {$x_bias + 14.0}]
    set x_pd2 [expr {$x_bias + 8.44}]
    paint_box metal2 [expr {$x_pd2 - 0.25}] 1.4 [expr {$x_pd2 + 0.25}] [expr {$y_bias + 0.5}]
    v2 $x_pd2 1.6
    wire metal3 0.6 $x_pd2 1.6 [lindex $vdd_stripe 0] 1.6
    foreach offset {0.4 1.2} { via_at via3 [expr {[lindex $vdd_stripe 0] + $offset}] 1.6 0.5 }

    # PD to the bottom edge
    pd_pin PD $x_pd1 $y_bias

    # pins on the boundary
    pin VCM metal2 0 [expr {$y_vcm - 0.25}] 1.0 [expr {$y_vcm + 0.25}]
    pin VIN metal2 0 151.58 1.0 152.18
    pin VREFP metal3 [expr {$core + 81.9}] 0 [expr {$core + 82.5}] 0.6
    pin VREFN metal3 [expr {$core + 85.1}] 0 [expr {$core + 85.7}] 0.6
    pin OUT metal2 [expr {$core + 131.93}] 0 [expr {$core + 132.53}] 0.6

    # The LEF's size is the whole drawing, the resistor implant above the integrator included
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"

    save nerasdm
    gds write nerasdm.gds
    lef write nerasdm.lef -hide
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm.gds and nerasdm.lef"
quit -noprompt
