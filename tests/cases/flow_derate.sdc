set_max_delay\
    -from [get_clocks {mon}]\
    -ignore_clock_latency 5.7140
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
