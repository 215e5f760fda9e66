# worst setup and hold slack of the routed self-test at one corner (BIST_LIB), on the flow's
# extraction (6_final.spef) with the committed SDC and its 5% derate
read_liberty $::env(BIST_LIB)
read_db $::env(BIST_RESULTS)/6_final.odb
read_spef $::env(BIST_RESULTS)/6_final.spef
read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "unconstrained endpoints:"
check_setup -unconstrained_endpoints
puts "sta_setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "sta_hold_slack_ns [format %.4f [sta::worst_slack -min]]"
