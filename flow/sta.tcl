# Timing of the routed controller at one corner
foreach name {RESULTS_DIR SDC_FILE STA_LIB_FILE} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

# One corner a session, because a session with several corners mixes their clock latencies.
read_liberty $::env(STA_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# 5 % on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# slack and design rules
# The kit's Liberty and our SDC set no fanout limit, and sta::max_fanout_violation_count crashes
# outside the flow, so only slew and capacitance are counted.
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"

# worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance} -digits 3
report_check_types -max_slew -max_capacitance -violators

report_design_area
report_cell_usage
