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

# The host moves en, cal and rst_n just after the falling edge of clk, so they are timed from that
# edge, with no delay at the least; the falling-edge register takes en as its enable at that same
# edge, which makes it a hold path. comp_bit comes from the comparator's strobe at the rising edge,
# and the outputs are taken at the rising edge, so they are timed from it. Each port keeps a
# fifth of the period for the world outside.
set host_inputs [get_ports {en cal rst_n}]
set_input_delay -max [expr {$clk_period * $io_share}] -clock clk -clock_fall $host_inputs
set_input_delay -min 0.0 -clock clk -clock_fall $host_inputs
set_input_delay -max [expr {$clk_period * $io_share}] -clock clk [get_ports comp_bit]
set_input_delay -min 0.0 -clock clk [get_ports comp_bit]
set_output_delay -max [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
