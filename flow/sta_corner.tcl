# Signs the routed isemo_tmctl at one Liberty corner: the routed database and its extracted
# parasitics, the project's SDC with its 5% derate, worst setup and hold slack, and the antenna
# check on the routed wires. Called by flow/run_flow.sh with LIB, RESULTS and SDC set.
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS)/6_final.spef
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
# An unconstrained design would report no path, and no slack: count the paths first.
puts "paths_max = [llength [find_timing_paths -path_delay max -group_path_count 100]]"
puts "paths_min = [llength [find_timing_paths -path_delay min -group_path_count 100]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "antenna_violations = [check_antennas]"
