current_design sinc2_decimator

# CLOCK
# CLK runs at 1 MHz; at 10 ns the slack is a margin worth reading, where at 1 us every path passes by almost the whole period.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORTS, A FIFTH OF THE PERIOD OUTSIDE
set inputs [all_inputs -no_clocks]
set io_delay [expr {0.2 * $clk_period}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
