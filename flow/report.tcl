# final timing of the routed block, one session with both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)

# the flow's extraction has one process corner, so both corners share it
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "falling-edge registers: [llength [all_registers -fall_clock clk -cells]]"
puts "rising-edge registers: [llength [all_registers -rise_clock clk -cells]]"

foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay max -to [all_registers -fall_clock clk -data_pins] -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay max -from [all_registers -fall_clock clk -clock_pins] -format full_clock_expanded -digits 3
}

foreach corner $::env(CORNERS) {
  puts "figure setup $corner [sta::worst_slack -corner $corner -max]"
  puts "figure hold $corner [sta::worst_slack -corner $corner -min]"
}
puts "figure antenna [check_antennas]"
puts "report complete"
