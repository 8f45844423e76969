create_clock -name clk -period 10.0000 [get_ports {CLK}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {A[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_fanout 10.0000 [current_design]
