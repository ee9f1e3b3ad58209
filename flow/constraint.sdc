# Calibration logic constraints

set clk_period 30517.578

current_design cal_sar

# bench clock
create_clock -name clk -period $clk_period [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# comparator result
# The comparator resolves within half a cycle of cmp_clk, and it holds its result until
# cmp_clk falls a cycle later, so a zero minimum delay is pessimistic for hold.
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# asynchronous reset
# rst_n is released without a clock and passes the two-flop synchroniser, so its
# removal check is cut and recovery keeps only a loose bound.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# switch lines, DAC code and done
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
