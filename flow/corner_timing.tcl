# ROUTED DESIGN AT ONE LIBERTY CORNER
read_db $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIBERTY)
read_sdc $::env(SEQUENCER_FINAL_SDC)
read_spef $::env(SEQUENCER_SPEF)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# WORST SLACK IN NS
puts [format "setup_slack_ns %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
