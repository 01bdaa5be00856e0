read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design trim_sar
read_sdc flow/trim_sar.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# PARASITICS
# Every net must carry its extracted parasitics. Only an open output (the clock tree's dummy loads)
# may go without, and its net reads as NULL.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation \n] {
  if {[regexp {^ +(\S+)$} $line -> pin]} {
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net ne "NULL" && $net ne ""} {
      error "$pin drives [get_full_name $net], which has no parasitics"
    }
  }
}

# REPORTS
if {![check_setup -verbose]} {
  error "the constraints leave paths unchecked"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violators [sta::max_slew_violation_count]"
puts "max capacitance violators [sta::max_capacitance_violation_count]"
puts "max fanout violators [sta::max_fanout_violation_count]"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
