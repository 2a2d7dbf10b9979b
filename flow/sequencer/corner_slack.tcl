# One corner a session, because a session with both mixes their clock latencies
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner timing complete"
