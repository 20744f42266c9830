# Routed busro_cal at the slow and fast corners

# Load the routed design with its extracted parasitics
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(BUSRO_SDC)

# Check that every path is constrained
if {![check_setup -verbose]} {
  error "check_setup found paths without constraints"
}

# Report the worst paths and slack at each corner
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
  puts [format "busro setup_slack_%s_ns %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "busro hold_slack_%s_ns %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# Count the slew, capacitance and fanout violations
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "busro max_slew_violations [sta::max_slew_violation_count]"
puts "busro max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "busro max_fanout_violations [sta::max_fanout_violation_count]"

# Count signal nets without wires
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "busro unrouted_nets $unrouted"

# Count the cells other than filler and tap cells
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [string match CORE_WELLTAP* [$master getType]]} continue
  incr cells
}
puts "busro cells $cells"

# Measure the core area
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "busro core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
