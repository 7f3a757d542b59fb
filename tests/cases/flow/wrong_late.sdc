create_clock -name CLK -period 5.0000 [get_ports {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.1000
