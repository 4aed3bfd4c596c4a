# One corner a session, so that no clock latency mixes the two corners.
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)
report_checks -path_delay $::env(CHECK) -group_path_count 3 -format full_clock_expanded
puts "worst_slack = [sta::format_time [sta::worst_slack_cmd $::env(CHECK)] 4]"
