# Times the routed prescaler at one corner, one Liberty loaded per session.
# Environment: RESULTS_DIR (the flow's results), CORNER_LIB, SDC, REPORT.
read_db $env(RESULTS_DIR)/6_final.odb
read_liberty $env(CORNER_LIB)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS_DIR)/6_final.spef

# reports
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $env(REPORT)
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $env(REPORT)
check_setup -verbose >> $env(REPORT)

# figures for benches/flow.py
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts "FLOW setup_slack_ns [format %.4f $setup]"
puts "FLOW hold_slack_ns [format %.4f $hold]"
