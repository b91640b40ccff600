# Figures of the routed tuner, from the final database at both corners

set results $::env(RESULTS_DIR)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Standard cells
# Fill (class CORE SPACER) is left out; tie cells, antenna diodes and the buffers
# of the clock tree and of timing repair are counted. The kit has no tap cells.
set block [ord::get_db_block]
set cells 0
set fill 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} {
    incr fill
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
if {$cells == 0} {
  error "no standard cell in $results/6_final.odb"
}
puts "fill cells: $fill"

# Timing
foreach corner {slow fast} {
  puts "$corner: setup slack [worst_slack -max -corner $corner] ns, hold slack [worst_slack -min -corner $corner] ns"
}
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "no constrained path: worst slack '$value'"
  }
}

set antenna [check_antennas]

# Detailed routing's own count after its last iteration
set metrics [open $::env(LOG_DIR)/5_2_route.json]
set text [read $metrics]
close $metrics
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $text -> drc]} {
  error "no violation count in $::env(LOG_DIR)/5_2_route.json"
}

puts [format "flow_cells = %d" $cells]
puts [format "flow_area_um2 = %.1f" [expr {double($area) / $micron / $micron}]]
puts [format "flow_setup_slack_ns = %.3f" $setup]
puts [format "flow_hold_slack_ns = %.3f" $hold]
puts [format "flow_drc_violations = %d" $drc]
puts [format "flow_antenna_violations = %d" $antenna]
