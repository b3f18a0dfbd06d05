current_design tm_counter

set pclk_period 1.4
set sclk_period 40.0

# CLOCKS
create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name tm_sclk -period $sclk_period [get_ports tm_sclk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports tm_sdo]

# TESTER INPUTS
# The tester inputs are given a pclk reference only so that every endpoint is
# constrained. The exceptions below replace the clocked checks.
set_input_delay 0.0 -clock pclk [get_ports {tm_window tm_en tm_rst_n}]

# tm_window and tm_en are asynchronous to pclk and enter the two-flop synchroniser,
# so they get a path bound of one pclk period instead of a clocked check.
set_max_delay $pclk_period -from [get_ports {tm_window tm_en}]
set_false_path -hold -from [get_ports {tm_window tm_en}]

# tm_rst_n is released while tm_window and tm_sclk are low, so no register
# changes state at the first clock after release and recovery is not checked.
set_false_path -from [get_ports tm_rst_n]

# COUNT TO SHIFT REGISTER
# The count is stable for many tm_sclk periods before the first load edge,
# so the crossing keeps only a bound of one pclk period.
set_max_delay $pclk_period -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks tm_sclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks tm_sclk]

# SERIAL OUTPUT
# tm_sdo changes after a rising tm_sclk edge and the tester samples it on the falling edge.
set_output_delay -clock tm_sclk -clock_fall -max 10.0 [get_ports tm_sdo]
set_output_delay -clock tm_sclk -clock_fall -min 0.0 [get_ports tm_sdo]
