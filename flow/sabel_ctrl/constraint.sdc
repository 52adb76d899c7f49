# sabel_ctrl at 1 MHz, constrained on its ports and clock alone

current_design sabel_ctrl

set clk_period 1000.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive, and 10 fF on each output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Every port is timed against the rising edge at the clk pin, where the host and the
# comparator's strobe take their clock too. The falling-edge register takes comp_bit (and en
# as its enable) half a period after that edge, and dout leaves it for the next rising edge,
# so those paths have half a period less the port's share.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * $io_share}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
