set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -early 0.9900 [get_cells {clock_gate}]
set_timing_derate -net_delay -late 1.0000 [get_nets {reset_n}]
