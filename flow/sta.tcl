# =====================================================================
# sta.tcl   routed sequencer timed at one Liberty corner
# =====================================================================
# Run by flow/run.py, which names the files in TSB_LIB, TSB_ODB, TSB_SDC
# and TSB_SPEF.

read_liberty $::env(TSB_LIB)
read_db      $::env(TSB_ODB)
read_sdc     $::env(TSB_SDC)
read_spef    $::env(TSB_SPEF)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------
# Derate, as in the flow
# ---------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------
set clocks [all_clocks]
if {[llength $clocks] != 1} {
  error "expected one clock, found [llength $clocks]"
}
puts "figure period_ns [get_property [lindex $clocks 0] period]"
puts "figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
# The violation counts crash OpenROAD (signal 11 in CheckFanouts) unless
# report_check_types has checked the same limits first in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure max_slew [sta::max_slew_violation_count]"
puts "figure max_capacitance [sta::max_capacitance_violation_count]"
puts "figure max_fanout [sta::max_fanout_violation_count]"
