set_timing_derate -cell_delay -early 0.9000
set_timing_derate -net_delay -early 0.9000
set_timing_derate -cell_delay -late 1.1000
set_timing_derate -net_delay -late 1.1000
