# Worst slack of the routed phase_control at one corner, 5% derate

read_db $::env(PHASE_CONTROL_ODB)
read_liberty $::env(PHASE_CONTROL_LIB)
read_sdc $::env(PHASE_CONTROL_SDC)
read_spef $::env(PHASE_CONTROL_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# full reports for the log
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -violators

if {$::env(PHASE_CONTROL_CHECK) eq "setup"} {
  set slack [sta::worst_slack -max]
} else {
  set slack [sta::worst_slack -min]
}
# An unconstrained design reports an infinite slack.
if {abs($slack) > 1e6} {
  error "no constrained path at the $::env(PHASE_CONTROL_CHECK) check"
}
puts "worst_slack_result [format %.4f $slack]"

# Antenna rule check of the routed nets, counted once at the slow corner
if {$::env(PHASE_CONTROL_CHECK) eq "setup"} {
  puts "antenna_nets_result [check_antennas]"
}
