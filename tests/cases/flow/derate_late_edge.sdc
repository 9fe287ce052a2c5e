set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -rise -late 1.0800
