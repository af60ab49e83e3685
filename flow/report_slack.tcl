# Worst slack of the routed controller at one corner, read by scripts/flow_figures.py.
# Environment: WT_ODB (6_final.odb), WT_SPEF (the flow's 6_final.spef), WT_SDC, WT_LIB (ONE
# Liberty: slow for setup, fast for hold), WT_CHECK (max = setup, min = hold).
# Every cell and net gets the 5% derate (early 0.95, late 1.05), set here again after the SDC.
foreach var {WT_ODB WT_SPEF WT_SDC WT_LIB WT_CHECK} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "report_slack: $var is not set" }
}
set check $::env(WT_CHECK)
if {$check ni {max min}} { error "report_slack: WT_CHECK is '$check', not max or min" }

read_liberty $::env(WT_LIB)
read_db $::env(WT_ODB)
read_sdc $::env(WT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WT_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_cmd_units -time ns

puts "report_slack: liberty $::env(WT_LIB)"
puts "report_slack: odb $::env(WT_ODB)"
puts "report_slack: spef $::env(WT_SPEF)"
puts "report_slack: sdc $::env(WT_SDC)"
puts "report_slack: derate early 0.95 late 1.05, check $check"
report_checks -path_delay $check -group_path_count 5 -fields {slew cap fanout} -digits 4
report_worst_slack -$check -digits 4
puts "report_slack: done"
