# Times the routed prescaler at one corner, one Liberty loaded per session.
# Environment: RESULTS_DIR (the flow's results), CORNER_LIB, SDC, REPORT, SDF.

# The clear arcs of the reset flop are timed, and written to the SDF. OpenSTA
# leaves them out by default, and then writes a zero delay for RESET_B to Q.
set sta_preset_clear_arcs_enabled 1

read_db $env(RESULTS_DIR)/6_final.odb
read_liberty $env(CORNER_LIB)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS_DIR)/6_final.spef

# Each section of the report starts with a line "== name", which
# benches/flow.py needs to find it.
proc section {name} {
  set report [open $::env(REPORT) a]
  puts $report "== $name"
  close $report
}

close [open $env(REPORT) w]
section "paths max"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $env(REPORT)
section "paths min"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $env(REPORT)
section "limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $env(REPORT)

# Every pin checked against each limit, so that a kind with no limit set
# shows up as an empty list rather than as no violators.
section "limits checked"
report_check_types -max_slew -max_capacitance -max_fanout -max_count 100000 >> $env(REPORT)

# clk to clk_fs, the delay that the cosim bridge stands in for
section "clk to clk_fs"
report_checks -path_delay max -rise_to [get_ports clk_fs] -format full_clock_expanded -digits 3 >> $env(REPORT)
report_checks -path_delay max -fall_to [get_ports clk_fs] -format full_clock_expanded -digits 3 >> $env(REPORT)
section "check_setup"
check_setup -verbose >> $env(REPORT)
section "parasitics"
report_parasitic_annotation -report_unannotated >> $env(REPORT)

# outputs of cells that drive no net (the spare output of a tie cell, the
# clock tree's dummy loads): report_parasitic_annotation lists them as
# unannotated drivers, though they have no net to annotate
section "unconnected outputs"
set report [open $env(REPORT) a]
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] == "NULL"} {
      puts $report " [$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}
close $report
section "end"

# figures for benches/flow.py
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts "FLOW setup_slack_ns [format %.4f $setup]"
puts "FLOW hold_slack_ns [format %.4f $hold]"

# cell and wire delays for the gate-level testbench
write_sdf -include_typ -digits 4 $env(SDF)
