# Antenna check of the routed prescaler. Environment: RESULTS_DIR, REPORT.
read_db $env(RESULTS_DIR)/6_final.odb
check_antennas -report_file $env(REPORT)
