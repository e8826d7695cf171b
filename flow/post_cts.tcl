# Timing repair after clock tree synthesis

# Read the SDC again with the tree built, then repair and legalize
set ::clock_tree_built 1
read_sdc $::env(NERASDM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
