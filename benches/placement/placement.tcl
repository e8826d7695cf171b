# Macro supply hookup on the stock sky130hd grid

set macro $::env(PLACEMENT_MACRO)
set work $::env(PLACEMENT_DIR)
set platform $::env(FLOW_HOME)/platforms/sky130hd

# Leave this much core around the macro, in um
set margin 40.0

# Put the core corner on the unithd site grid (0.46 um by 2.72 um) so that
# initialize_floorplan keeps the margin as written.
set edge_x 10.12
set edge_y 10.88

# Print one progress line
proc step {text} {
  puts "placement: $::macro: $text"
  flush stdout
}

# Read the kit and the macro
step "reading LEF and top"
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $::env(PLACEMENT_LEF)
read_verilog $work/top.v
link_design ${macro}_placement

# Size the floorplan from the macro's outline
set master [[ord::get_db] findMaster $macro]
set width [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]
set x [expr {$edge_x + $margin}]
set y [expr {$edge_y + $margin}]
set core_x [expr {$x + $width + $margin}]
set core_y [expr {$y + $height + $margin}]
set die_x [expr {$core_x + $edge_x}]
set die_y [expr {$core_y + $edge_y}]
step [format "floorplan %.2f x %.2f um, macro %.2f x %.2f um at (%.2f, %.2f)" \
  $die_x $die_y $width $height $x $y]
initialize_floorplan -site unithd \
  -die_area [list 0 0 $die_x $die_y] \
  -core_area [list $edge_x $edge_y $core_x $core_y]

# Place the macro
place_inst -name u_adc -location [list $x $y] -orientation R0 -status FIRM

# Build the platform's stock grid
step "pdngen with $platform/pdn.tcl"
source $platform/pdn.tcl
pdngen

# Require a macro pin on each supply net
# A macro without one would leave check_power_grid nothing of its own to find open.
set instance [[ord::get_db_block] findInst u_adc]
foreach net {VDD VSS} {
  set pins 0
  foreach iterm [$instance getITerms] {
    set joined [$iterm getNet]
    if {$joined ne "NULL" && [$joined getName] eq $net} {
      incr pins
    }
  }
  if {$pins == 0} {
    puts "error: $macro has no pin that the platform's global connections join to $net"
    exit 1
  }
}

# Check each supply net
# In OpenROAD 26Q2, check_power_grid returns 1 on a connected net and raises
# PSM-0069 on an open one. Any other outcome is a failure of the check itself.
set unconnected 0
foreach net {VDD VSS} {
  step "check_power_grid on $net"
  if {[catch {check_power_grid -net $net -error_file $work/$net.rpt} result]} {
    if {$result ne "PSM-0069"} {
      puts "error: check_power_grid on $net stopped with $result"
      exit 1
    }
    step "$net unconnected, see $work/$net.rpt"
    incr unconnected
  } elseif {$result == 1} {
    step "$net connected"
  } else {
    puts "error: check_power_grid on $net returned $result"
    exit 1
  }
}

puts "unconnected_supply_nets_$macro = $unconnected"
