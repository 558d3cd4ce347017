# Routed design at one corner

read_liberty $::env(JUDGE_LIBERTY)
read_db $::env(JUDGE_ODB)
read_sdc $::env(JUDGE_SDC)
read_spef $::env(JUDGE_SPEF)
set_propagated_clock [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slack
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# A latch that borrows time has a setup slack of exactly 0, and the path that
# continues from it carries the margin.
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# Area
set block [ord::get_db_block]
set dbu [$block getDefUnits]
proc box_area {box dbu} {
  expr {double([$box dx]) * [$box dy] / $dbu / $dbu}
}
set cell_area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_SPACER"} {
    continue
  }
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  incr cells
}
puts "die_area_um2 = [format %.2f [box_area [$block getDieArea] $dbu]]"
puts "core_area_um2 = [format %.2f [box_area [$block getCoreArea] $dbu]]"
puts "cell_area_um2 = [format %.2f $cell_area]"
puts "cells = $cells"
