# One corner of the routed tp_ctrl: final database, the flow's extraction, the SDC after the tree.
foreach var {TP_CORNER TP_LIB TP_ODB TP_SPEF TP_SDC} {
  if {![info exists ::env($var)]} { error "sta.tcl: $var is not set" }
}
foreach file [list $::env(TP_LIB) $::env(TP_ODB) $::env(TP_SPEF) $::env(TP_SDC)] {
  if {![file readable $file]} { error "sta.tcl: no file $file" }
}

read_db $::env(TP_ODB)
read_liberty $::env(TP_LIB)
read_spef $::env(TP_SPEF)
set ::clock_tree_built 1
source $::env(TP_SDC)
# A load set after the SPEF is timed only once the SPEF is read again
read_spef $::env(TP_SPEF)
set_propagated_clock [all_clocks]
# 5 % derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(TP_CORNER)"
# Every endpoint constrained, no loop, no unclocked register
with_output_to_variable unchecked { check_setup -verbose }
if {[string trim $unchecked] ne ""} {
  puts $unchecked
  error "sta.tcl: check_setup is not clean"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# CELLS AND CORE
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master isEndCap] || [$master getType] eq "CORE_WELLTAP"} continue
  incr cells
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "cells $cells"
puts [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
