current_design cal_sar

# the flow reads the period for synthesis from this set clk_period line
set clk_period 100.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# below is a decision held by the latch from the strobe cycle on
set_input_delay $io_delay -clock clk [get_ports below]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {below rst_n pd}]

# rst_n is released at any time and passes the two-flop synchroniser first
set_false_path -from [get_ports rst_n]

# pd moves at any time: it passes its own two-flop synchroniser, and its fall
# opens the clock gate, whose latch is then the first synchroniser stage
set_false_path -from [get_ports pd]

set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
