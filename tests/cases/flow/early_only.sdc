create_clock -name CLK -period 5.0000 [get_ports {CLK}]
set_timing_derate -early 0.9500
