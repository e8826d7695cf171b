# nerasdm macro layout

source [file join [file dirname [info script]] draw.tcl]

# Blocks, all in um of the macro
#   bias  44.4 x 73.7    at 7 0, behind a left margin for PD, its antenna diode and the supplies
#   core  153.0 x 153.6  at 58.4 0, its references, output and supplies on the bottom edge
# Wires between the blocks run on metal2 across and metal3 along the 7 um gap between them.


if {[catch {
    load nerasdm
    puts "drawing nerasdm"
    place nerasdm_bias xbias 7 0
    place nerasdm_core xcore 58.4 0

    # RDY to the core's enable, straight across the gap
    paint_box metal2 51.0 22.75 58.8 23.25

    # IBOTA up a short jog to the integrator's mirror
    wire metal2 0.5 51.0 64.8 53.0 64.8
    v2 53.0 64.8
    wire metal3 0.4 53.0 64.8 53.0 66.0
    v2 53.0 66.0
    wire metal2 0.5 53.0 66.0 58.8 66.0

    # IBCMP down the gap to the Schmitt trigger's mirror
    wire metal2 0.5 51.0 66.8 54.5 66.8
    v2 54.5 66.8
    wire metal3 0.4 54.5 66.8 54.5 0.9
    wire metal3 0.6 54.5 0.9 58.8 0.9

    # VDD from the bias's left pin, up the margin and over the bias to the core's left port
    wire metal2 0.6 2.5 0.5 7.5 0.5
    v2 2.5 0.5
    wire metal3 0.4 2.5 0.5 2.5 76.0
    v2 2.5 76.0
    wire metal2 0.4 2.5 76.0 57.2 76.0
    v2 57.2 76.0
    wire metal3 0.4 57.2 76.0 57.2 52.8
    v2 57.2 52.8
    wire metal2 0.4 57.2 52.8 58.8 52.8

    # VSS the same way, jumping the VDD riser on metal2
    wire metal3 0.6 4.5 30.5 7.5 30.5
    v2 4.5 30.5
    wire metal2 0.4 1.0 30.5 4.5 30.5
    v2 1.0 30.5
    wire metal3 0.4 1.0 30.5 1.0 77.0
    v2 1.0 77.0
    wire metal2 0.4 1.0 77.0 56.0 77.0
    v2 56.0 77.0
    wire metal3 0.4 56.0 77.0 56.0 52.0
    v2 56.0 52.0
    wire metal2 0.4 56.0 52.0 58.8 52.0

    # PD from its pin to the bias, with the kit's antenna diode at the pin
    paint_box metal2 0 13.85 7.5 14.35
    set diode [generate dpd sky130_fd_pr__diode_pw2nd_05v5 3.5 15.5 {w 0.45 l 0.45}]
    lassign [bounds [dict get $diode viali]] a b c d
    set x [expr {($a + $c) / 2}]
    wire metal1 0.3 $x [expr {($b + $d) / 2}] $x 14.1
    via_at via1 $x 14.1 0.26 0.32

    # VCM and VIN from the left edge
    paint_box metal2 0 78.95 58.8 79.45
    paint_box metal2 0 151.58 58.8 152.18

    # pins on the boundary
    pin PD metal2 0 13.85 1.0 14.35
    pin VCM metal2 0 78.95 1.0 79.45
    pin VIN metal2 0 151.58 1.0 152.18
    pin VREFP metal3 140.3 0 140.9 0.6
    pin VREFN metal3 143.5 0 144.1 0.6
    pin OUT metal2 190.33 0 190.93 0.6
    pin VSS metal3 198.1 0 198.7 0.6
    pin VDD metal3 200.1 0 200.7 0.6
    port VDD use power
    port VSS use ground

    # The LEF's size is the whole drawing, the resistor implant above the integrator included
    property FIXED_BBOX "0 0 [expr {round(211.44 * 100)}] [expr {round(153.56 * 100)}]"

    save nerasdm
    gds write nerasdm.gds
    lef write nerasdm.lef -hide
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm.gds and nerasdm.lef"
quit -noprompt
