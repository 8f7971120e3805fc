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

# WORST SLACK OF EACH PATH GROUP IN NS
# A group with no timed path, such as the asynchronous one with en false, prints nothing.
foreach group [sta::path_group_names] {
    foreach {check delay} {setup max hold min} {
        foreach path_end [find_timing_paths -path_group [list $group] -path_delay $delay -group_path_count 1] {
            puts [format "group_slack_ns %s %.4f %s" $check [expr {[$path_end slack] * 1e9}] $group]
        }
    }
}
