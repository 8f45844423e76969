create_clock -name clk -period 10.0000 [get_ports {CLK}]
set_max_fanout 10.0000 [current_design]
