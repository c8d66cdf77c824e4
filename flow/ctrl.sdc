create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Inputs other than cmp come from the column sequencer on the same clock, and
# outputs go to the column switches and readout, which take them on the next
# rising edge. A fifth of the period is left outside for wiring and the far
# end's own delay.
set synchronous {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ne "cmp"} {
    lappend synchronous $port
  }
}
set_input_delay -clock clk -max 8 $synchronous
set_input_delay -clock clk -min 0 $synchronous
set_output_delay -clock clk -max 8 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# cmp is asynchronous to clk and is sampled by a synchroniser on each clock
# edge, so it has no setup or hold relation to the clock. Its wire to the
# first stages is held to 2 ns, which keeps both samples close to their
# edges and half a cycle apart, and its hold check is dropped.
set_max_delay 2 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
