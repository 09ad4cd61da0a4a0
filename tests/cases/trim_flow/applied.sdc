current_design trim_engine
create_clock -name clk_ref -period 100.0000 [get_ports {clk_ref}]
create_clock -name clk_xo -period 25.0000 [get_ports {clk_xo}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
