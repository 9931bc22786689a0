# one corner with the routed parasitics
set corner $::env(TIMING_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

report_units
report_clock_properties
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2
report_tns -digits 2
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

# cells without fill, decap and taps
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} {
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  }
}
set die [$block getDieArea]
puts [format "athryn cells %d area %.2f die %.3f %.3f" $cells $area \
  [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
puts "athryn timing complete"
