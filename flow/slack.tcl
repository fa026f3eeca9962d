# one cell corner alone on the routed design

foreach name {COLZA_RESULTS COLZA_LIB COLZA_SDC_FILE COLZA_SLACK_FILE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "slack.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(COLZA_LIB)
read_db $::env(COLZA_RESULTS)/6_final.odb
read_spef $::env(COLZA_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(COLZA_SDC_FILE)
set_propagated_clock [all_clocks]

# a load set after the parasitics is timed wrongly until they are read again
read_spef $::env(COLZA_RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]

set out [open $::env(COLZA_SLACK_FILE) w]
puts $out "setup_slack_ns = $setup"
puts $out "hold_slack_ns = $hold"
close $out
