# ==============================================================================
# slack.tcl  final design timed at one Liberty corner
# ==============================================================================
read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# An unconstrained port or endpoint would drop out of the worst slack.
if {![check_setup -verbose]} {
  error "check_setup found untimed paths"
}

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# ------------------------------------------------------------------------------
# Cells and area, fill left out
# ------------------------------------------------------------------------------
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set fill  0
set area  0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    incr fill
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells = $cells"
puts "cells_with_fill = [expr {$cells + $fill}]"
puts "area_um2 = [format %.1f $area]"
