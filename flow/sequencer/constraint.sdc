current_design sequencer

# CLOCK
set period 50.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# hold switches the gates of both followers' bias and dump switches (about 0.1 pF with its wire),
# the largest of the three loads, so every output carries it.
set_load 0.1 [all_outputs]

# OUTPUTS
# en, hold and ready drive analog blocks that act on the level and sample nothing, so each
# output only has to settle within the cycle.
set_output_delay -clock clk 0.0 [get_ports {en hold ready}]

# ASYNCHRONOUS INPUTS
# wake and rst_n reach the registers only through their asynchronous clear, which is not timed
# against clk. The release is safe while every register sees it within one period, because the
# synchronizer holds wake_sync low for two edges and no other register leaves its reset value
# before that. The bound of one period replaces the recovery check and the removal side is false.
# The input delay is there only to give each input a clock.
set_input_delay -clock clk 0.0 [get_ports {wake rst_n}]
set_max_delay -ignore_clock_latency $period -from [get_ports {wake rst_n}]
set_false_path -hold -from [get_ports {wake rst_n}]
