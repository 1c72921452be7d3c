# Worst setup and hold slack of the routed block at one corner, with the derate, read by benches/flow.py
foreach name {VESRA_ODB VESRA_SPEF VESRA_SDC VESRA_LIBS VESRA_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "slack.tcl: $name is not set"
        exit 1
    }
}

# One corner per session, as sign-off times it
read_db $::env(VESRA_ODB)
foreach library $::env(VESRA_LIBS) {
    read_liberty $library
}
read_spef $::env(VESRA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(VESRA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# An empty timing graph gives no slack at all, so the endpoints are counted too
set endpoints [llength [sta::endpoints]]
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]

puts "vesra_slack corner $::env(VESRA_CORNER)"
puts "vesra_slack time_unit_s [sta::unit_scale time]"
puts "vesra_slack endpoints $endpoints"
puts "vesra_slack setup [sta::time_sta_ui $setup]"
puts "vesra_slack hold [sta::time_sta_ui $hold]"
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
exit 0
