create_clock -name clk -period 13.3330 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
create_clock -name div8 -period 53.3320 [get_ports {div8}]
set_clock_uncertainty -setup 0.2000 div8
set_clock_uncertainty -hold 0.0500 div8
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
