# chopref_ctrl, 100 kHz clock on the 1.2 V core rail
create_clock -name clk -period 10000 [get_ports clk]
set period [get_property [get_clocks clk] period]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Level shifters on both sides
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
# Every corner reads these, so the slow and fast timing both carry late +5% and early -5% on
# cells and nets.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Analog inputs
# The comparator decides after the falling edge and ls_down adds its own delay, so cmp is given
# 60% of the period. cal_ovr and cal_in are static in operation and share that budget.
set analog_inputs [get_ports {cmp cal_ovr cal_in[*]}]
set_input_delay -clock clk -max [expr {0.6 * $period}] $analog_inputs
set_input_delay -clock clk -min 0 $analog_inputs

# Mode and word outputs into ls_up
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Asynchronous reset
# rst_n asserts and releases without regard to clk, so it gets a bound of 1% of the period to
# every clear pin instead of a clocked budget, and no hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {0.01 * $period}]
set_false_path -hold -from [get_ports rst_n]
