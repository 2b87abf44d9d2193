# One corner of the routed sequencer in OpenSTA, with the SDC's derate
foreach name {TAPIR_LIB TAPIR_NETLIST TAPIR_SPEF TAPIR_SDC TAPIR_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "timing.tcl: $name is not set" }
}

read_liberty $::env(TAPIR_LIB)
read_verilog $::env(TAPIR_NETLIST)
link_design tapir_sequencer
read_spef $::env(TAPIR_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TAPIR_SDC)
set_propagated_clock [all_clocks]

# The judged slack carries the 5% derate whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every net with a load must be annotated, and every register constrained
report_parasitic_annotation
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks

set report $::env(TAPIR_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $report
report_tns -digits 4 >> $report

puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
