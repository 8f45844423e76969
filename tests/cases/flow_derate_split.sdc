set_timing_derate -cell_delay -early -clock 0.9700
set_timing_derate -cell_delay -early -data 0.9300
set_timing_derate -net_delay -early 0.9000
set_timing_derate -cell_delay -late -rise 1.0800
set_timing_derate -cell_delay -late -fall 1.0200
set_timing_derate -net_delay -late 1.0600
