# Slack of the routed logic at one corner, read the way the flow left it

read_liberty $::env(MAYRO_LIB)
read_db $::env(MAYRO_ODB)
read_spef $::env(MAYRO_SPEF)

set ::clock_tree_built 1
source $::env(MAYRO_SDC)

# Paths for the record
set report $::env(MAYRO_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_parasitic_annotation >> $report

# Logic cells, without fill, taps and diodes
set cells 0
set area 0.0
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts [format "corner %s cells %d area %.2f" $::env(MAYRO_CORNER) $cells $area]

# Figures
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts [format "corner %s setup %.4f hold %.4f" $::env(MAYRO_CORNER) $setup $hold]
