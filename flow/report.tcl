# Worst setup and hold slack of the routed logic at one library corner, with derate.

set results $::env(FLOW_RESULTS)
set derate $::env(DERATE_PCT)

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early [expr {1.0 - $derate / 100.0}]
set_timing_derate -late [expr {1.0 + $derate / 100.0}]

puts "slack [sta::time_sta_ui [sta::worst_slack_cmd max]] [sta::time_sta_ui [sta::worst_slack_cmd min]]"
