read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

set out $::env(TIMING_OUT)
write_sdc -no_timestamp $out.applied.sdc
report_checks -path_delay max -group_path_count 5 -digits 4 -format full_clock_expanded > $out.setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 -format full_clock_expanded > $out.hold.rpt
check_setup -verbose > $out.check.rpt
set report [open $out.slack.rpt w]
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report
