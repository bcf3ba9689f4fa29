set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
