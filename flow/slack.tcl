# One Liberty corner in each run, so that the corners' clock latencies never mix
read_liberty $::env(SLACK_LIB)
read_verilog $::env(SLACK_RESULTS)/6_final.v
link_design chop_sequencer
read_spef $::env(SLACK_RESULTS)/6_final.spef
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# The constraints carry the derate as well. It is set again here so that the
# figures keep it whatever the constraints hold.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
