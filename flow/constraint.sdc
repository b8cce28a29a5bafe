# noniq_ctrl timing

current_design noniq_ctrl

# Clock, 100 kHz
create_clock -name clk -period 10000 [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Derate 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# The comparator's decision follows the rising edge, and every register takes it on the falling
# edge. The other inputs come from the chip's own logic or fuses and change rarely.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $data_inputs
set_input_delay -max 2000 -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_output_delay -max 2000 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
