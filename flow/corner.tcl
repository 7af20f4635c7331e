read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_spef $::env(SPEF)

set ::clock_tree_built 1
source $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

# The timer keeps the reduced nets that the SDC's arrival queries built, so the SPEF is read again.
read_spef $::env(SPEF)

# REPORTS
set clean [check_setup -verbose]
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
set cells 0
set area 0.0
set block [ord::get_db_block]
set unit [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $unit / $unit}]

puts "FIGURE corner $::env(CORNER)"
puts "FIGURE setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "FIGURE hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts "FIGURE setup_violations [sta::endpoint_violation_count max]"
puts "FIGURE hold_violations [sta::endpoint_violation_count min]"
puts "FIGURE constraints_clean $clean"
puts "FIGURE max_slew_violations [sta::max_slew_violation_count]"
puts "FIGURE max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "FIGURE max_fanout_violations [sta::max_fanout_violation_count]"
puts "FIGURE cells $cells"
puts "FIGURE cell_area_um2 [format %.1f $area]"
puts "FIGURE core_area_um2 [format %.1f $core_area]"
