# nerasdm core layout

source [file join [file dirname [info script]] draw.tcl]

# Blocks, all in um of the core
#   Schmitt trigger  70 x 48     at 4.5 0, its Y, VCM and supplies up into the channel
#   driver           56.1 x 20.4 at 80.5 0, its reference and output pins on the core's bottom edge
#   integrator       148.5 x 99.6 at 4.5 54, over a channel of six metal2 tracks at y 48.8 to 52.8
# Channel tracks run on metal2 and every drop to a block on metal3, so they cross freely.

proc track {x1 x2 y} { wire metal2 0.4 $x1 $y $x2 $y }

if {[catch {
    load nerasdm_core
    puts "drawing nerasdm_core"
    place nerasdm_schmitt xschmitt 4.5 0
    place nerasdm_driver xdriver 80.5 0
    place nerasdm_integrator xintegrator 4.5 54

    # VCM: Schmitt trigger and driver on the second track, up the left margin to the integrator
    track 1.5 86.805 49.6
    m3v 40.0 47.4 49.6
    v2 40.0 49.6
    m3v 86.805 19.8 49.6
    v2 86.805 49.6
    m3v 1.5 49.6 79.2
    v2 1.5 49.6
    v2 1.5 79.2
    paint_box metal2 0 78.95 5.5 79.45

    # Z: Schmitt trigger's Rb end, integrator's Rf end and driver output, on the lowest track away from Y
    # The Schmitt trigger's Y runs on metal3 just under its Z pin, so Z leaves that pin on metal2.
    track 70.8 84.0 48.8
    wire metal2 0.4 70.8 47.6 70.8 48.8
    m3v 74.5 54.5 48.8
    v2 74.5 48.8
    v2 84.0 20.1
    m3v 84.0 20.1 48.8
    v2 84.0 48.8

    # Y: OTA output, integrator's bottom plates and the divider's Ra end
    track 29.5 63.0 50.4
    m3v 29.5 54.5 50.4
    v2 29.5 50.4
    m3v 47.5 54.5 50.4
    v2 47.5 50.4
    m3v 63.0 47.4 50.4
    v2 63.0 50.4

    # EN: up the left margin to the integrator and the Schmitt trigger, along a track to the driver
    m3v 3.0 19.15 74.0
    wire metal3 0.6 3.0 74.0 6.0 74.0
    v2 3.0 19.15
    wire metal2 0.6 3.0 19.15 5.5 19.15
    v2 3.0 23.0
    paint_box metal2 0 22.75 3.2 23.25
    track 3.0 77.5 51.2
    v2 3.0 51.2
    v2 77.5 51.2
    m3v 77.5 51.2 11.6
    wire metal3 0.6 77.5 11.6 81.1 11.6

    # C: Schmitt trigger's output into the driver across the gap
    wire metal2 0.6 74.5 10.18 76.0 10.18
    v2 76.0 10.18
    m3v 76.0 10.18 7.6
    wire metal3 0.6 76.0 7.6 81.1 7.6

    # supplies: a track each, to the core's left edge for the bias and down the right margin
    track 0.2 140.0 52.0
    track 0.2 144.5 52.8
    foreach x {5.5 108.5 136.0 140.0} { v2 $x 52.0 }
    foreach x {8.5 134.0 142.0 144.5} { v2 $x 52.8 }
    m3v 5.5 47.4 52.0
    m3v 8.5 47.4 52.8
    m3v 108.5 54.5 52.0
    m3v 144.5 54.5 52.8
    m3v 136.0 19.8 52.0
    m3v 134.0 19.8 52.8
    wire metal3 0.6 140.0 0.3 140.0 52.0
    wire metal3 0.6 142.0 0.3 142.0 52.8

    # bias currents and input, straight to the left edge
    wire metal3 0.6 0.3 0.9 5.5 0.9
    wire metal2 0.5 0.25 66.0 5.5 66.0
    paint_box metal2 0 151.58 6.8 152.18

    # ports on the core's edges
    pin VIN metal2 0 151.58 1.0 152.18
    pin VCM metal2 0 78.95 1.0 79.45
    pin IBOTA metal2 0 65.75 1.0 66.25
    pin EN metal2 0 22.75 1.0 23.25
    pin IBCMP metal3 0 0.6 1.0 1.2
    pin VSS metal2 0 51.8 1.0 52.2
    pin VDD metal2 0 52.6 1.0 53.0
    pin VREFP metal3 81.9 0 82.5 0.6
    pin VREFN metal3 85.1 0 85.7 0.6
    pin OUT metal2 131.93 0 132.53 0.6
    pin VSS metal3 139.7 0 140.3 0.6
    pin VDD metal3 141.7 0 142.3 0.6
    port VDD use power
    port VSS use ground

    save nerasdm_core
    gds write nerasdm_core.gds
} message]} {
    puts "error: $message\n$::errorInfo"
    exit 1
}
puts "wrote nerasdm_core.gds"
quit -noprompt
