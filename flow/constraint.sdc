current_design trim_engine

# CLOCKS
create_clock -name clk_ref -period 100 [get_ports clk_ref]
create_clock -name clk_xo -period 25 [get_ports clk_xo]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]
set_clock_transition 0.5 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set ref_inputs [list [get_ports rst_n] [get_ports trim_start] [get_ports target_count*] [get_ports fuse_code*]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $ref_inputs
set_input_delay -clock clk_ref -max 20 $ref_inputs
set_input_delay -clock clk_ref -min 0 $ref_inputs
set_output_delay -clock clk_ref -max 20 [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# CLOCK CROSSINGS
# The gate and its return pass two flops in each domain, and the count is read only
# after the closed gate has come back, so every crossing is bounded by one clk_xo
# period and has no hold check.
set_max_delay 25 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_xo]
set_max_delay 25 -ignore_clock_latency -from [get_clocks clk_xo] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_xo]
set_false_path -hold -from [get_clocks clk_xo] -to [get_clocks clk_ref]
