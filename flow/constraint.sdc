# ==============================================================================
# constraint.sdc                      timing of the self-test logic at 800 MHz
# ==============================================================================

current_design brurx_selftest

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Delays from the channel's clock pin, measured on transistors by the selftest
# bench (dout_max at ss_cold, dout_min and buffer_fast at ff_cold, buffer_slow
# at ss_cold). rx_bit is dout of the retiming flop. tx_bit is taken by the
# launch flop on the buffered clock, so its window moves with the clock
# buffer. Setup and hold of the launch flop are the worst of the kit's Liberty.

set period          1.25
set dout_max        0.452
set dout_min        0.189
set buffer_slow     0.132
set buffer_fast     0.064
set launch_setup    0.191
set launch_hold     0.0855

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Loop ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports rx_bit]
set_input_delay  -clock clk -max $dout_max [get_ports rx_bit]
set_input_delay  -clock clk -min $dout_min [get_ports rx_bit]

set_load 0.005 [get_ports tx_bit]
set_output_delay -clock clk -max [expr {$launch_setup - $buffer_slow}] [get_ports tx_bit]
set_output_delay -clock clk -min [expr {-($buffer_fast + $launch_hold)}] [get_ports tx_bit]

# ------------------------------------------------------------------------------
# Test controls and results
# ------------------------------------------------------------------------------
# rst_n and test_en hold still through a test, and their release passes the
# two-flop synchroniser, so only a bound of one period is kept.

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n test_en}]
set_max_delay $period -from [get_ports {rst_n test_en}]
set_false_path -hold  -from [get_ports {rst_n test_en}]

# The tester reads the results after the test has run for many cycles.
set_load 0.005 [get_ports {test_pass test_errors[*]}]
set_max_delay $period -to [get_ports {test_pass test_errors[*]}]
set_false_path -hold  -to [get_ports {test_pass test_errors[*]}]
