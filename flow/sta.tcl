read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design trim_sar
read_sdc flow/trim_sar.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
