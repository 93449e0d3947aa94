create_clock -name clk -period 20.0 [get_ports clk]

# the flow sources this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set asynchronous_inputs [get_ports {rst_n en mode sel[0] sel[1] chop}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# a level shifter's input with its wire
set_load 0.02 [all_outputs]

# bound en, mode, sel and chop to half a period, so that the bits of one code reach the
# synchroniser's first stage together. they change with no relation to clk.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {en mode sel[0] sel[1] chop}]

# bound the release of rst_n to half a period, so that every register leaves reset
# within one clock. the release has no relation to clk, and only the synchronisers'
# first stages take a new value on the first edge after it.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]

# drop hold checks from the asynchronous pins, which hold no value for any clock edge
set_false_path -hold -from $asynchronous_inputs

# bound the outputs to half a period, so that every switch has moved before the next
# step of the gap. the level shifters take them with no clock, so no hold check applies.
set_max_delay -ignore_clock_latency 10.0 -to [all_outputs]
set_false_path -hold -to [all_outputs]
