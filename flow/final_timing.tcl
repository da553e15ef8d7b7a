# one corner's Liberty alone
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
# the flow's OpenRCX extraction, read again once the SDC has set the port loads
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 > $::env(OUT).setup_paths
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3 > $::env(OUT).hold_paths
report_check_types -violators > $::env(OUT).violators

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
set out [open $::env(OUT) w]
puts $out "corner $::env(CORNER)"
puts $out "setup_slack_ns [format %.4f [sta::time_sta_ui $setup]]"
puts $out "hold_slack_ns [format %.4f [sta::time_sta_ui $hold]]"
close $out
