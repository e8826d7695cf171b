# nerasdm_tdc constraints

set period 50.0
set io_share 0.3

# Define the 20 MHz counting clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Propagate the clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the synchronous ports at 30% of the period
set_input_delay -clock clk -max [expr {$io_share * $period}] [get_ports ack]
set_input_delay -clock clk -min 0.0 [get_ports ack]
set_output_delay -clock clk -max [expr {$io_share * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Time the reset release for recovery and removal
# rst_n is asserted asynchronously, but it must be released by a reset synchronizer on clk, so
# its release is a clocked input.
set_input_delay -clock clk -max [expr {$io_share * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Bound the asynchronous inputs
# asdm and pd are asynchronous to clk and each enters a two-flop synchronizer, so they get no
# single-cycle setup or hold check. A bound on the wire to the first flop keeps the path short.
set_input_delay -clock clk 0.0 [get_ports {asdm pd}]
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_ports {asdm pd}]
set_false_path -hold -from [get_ports {asdm pd}]

# Derate cells and nets by 5% at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
