# nerasdm_tdc routed result

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set logs $::env(LOG_DIR)
set corners $::env(CORNERS)

proc fail {message} {
    puts "error: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Count the detailed router's final DRC violations
set drc_report [read_text $reports/5_route_drc.rpt]
set route_violations [regexp -all -line {^\s*violation type:} $drc_report]
set route_counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read_text $logs/5_2_route.log]]
if {[llength $route_counts] == 0} {
    fail "no violation count in 5_2_route.log"
}
set route_final [lindex $route_counts end]
if {$route_final != $route_violations} {
    fail "router log ends with $route_final violations, 5_route_drc.rpt lists $route_violations"
}
puts "route_violations = $route_violations"

# Load the final block at both Liberty corners
define_corners {*}$corners
foreach corner $corners {
    foreach liberty $::env([string toupper $corner]_LIB_FILES) {
        puts "reading $corner Liberty [file tail $liberty]"
        read_liberty -corner $corner $liberty
    }
}
read_db $results/6_final.odb

# Check antennas on the final database
set antenna_violations [check_antennas]
if {![string is integer -strict $antenna_violations]} {
    fail "check_antennas returned '$antenna_violations'"
}
puts "antenna_violations = $antenna_violations"

# Read the SDC as after the tree, then the extracted parasitics
set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef

# Stop on unconstrained endpoints or unannotated nets
sta::redirect_string_begin
check_setup -verbose
set setup_problems [string trim [sta::redirect_string_end]]
if {$setup_problems ne ""} {
    puts $setup_problems
    fail "check_setup is not clean"
}
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
    set pin [string trim $line]
    if {$pin eq "" || [string match "Found *" $pin]} {
        continue
    }
    # Dummy clock loads of the tree drive no net, so they carry no parasitics
    if {[[get_pins $pin] net] ne "NULL"} {
        puts $annotation
        fail "$pin drives a net without parasitics"
    }
}

# Time each corner with the SDC's derate
set setup_worst {}
set hold_worst {}
foreach corner $corners {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no timed path at the $corner corner"
    }
    puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
    puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
    report_checks -corner $corner -path_delay max -format end -group_path_count 3
    report_checks -corner $corner -path_delay min -format end -group_path_count 3
    if {$setup_worst eq "" || $setup < $setup_worst} {
        set setup_worst $setup
    }
    if {$hold_worst eq "" || $hold < $hold_worst} {
        set hold_worst $hold
    }
}

# Print the figures
puts "violations = [expr {$route_violations + $antenna_violations}]"
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
