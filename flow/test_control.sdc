# test_control at 44 MHz
current_design test_control

set clk_period 22.727
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# Every other pin is asynchronous to CLK: TEST and RST_N enter through synchronisers,
# SETTLE passes straight to settle, and the outputs drive analog switches.
set_false_path -from [get_ports {TEST SETTLE RST_N}]
set_false_path -to [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# 5% derate on cell and wire delays at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
