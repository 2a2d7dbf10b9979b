current_design sequencer_eq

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
# pin1, load1 and pin2 each switch the gates of two W=160 output switches (about 0.6 pF with the
# wire). The other outputs carry the 0.1 pF of the shifter's hold.
set_load 0.1 [all_outputs]
set_load 0.6 [get_ports {pin1 load1 pin2}]

# OUTPUTS
# Every output drives analog blocks that act on the level and sample nothing, so each output only
# has to settle within the cycle.
set_output_delay -clock clk 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# wake and rst_n reach the registers only through their asynchronous clear, as in the shifter's
# sequencer, and order only through its two-flop synchronizer. None of them is timed against clk
# beyond a bound of one period, and the hold side is false. The input delay is there only to give
# each input a clock.
set_input_delay -clock clk 0.0 [get_ports {wake rst_n order}]
set_max_delay -ignore_clock_latency $period -from [get_ports {wake rst_n order}]
set_false_path -hold -from [get_ports {wake rst_n order}]
