read_liberty $::env(LOGIC_LIB)
read_db $::env(LOGIC_ODB)
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
read_spef $::env(LOGIC_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set ::sta_recovery_removal_checks_enabled 1

# unconstrained endpoints, missing delays and loops make the slack meaningless
with_output_to_variable problems { check_setup -verbose }
set problems [string trim $problems]

puts "setup_slack_ns [worst_slack -max]"
puts "hold_slack_ns [worst_slack -min]"
puts "check_setup_lines [expr {$problems eq "" ? 0 : [llength [split $problems "\n"]]}]"
if {$problems ne ""} {
  puts $problems
}

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_checks -path_delay min -path_group asynchronous -digits 3
