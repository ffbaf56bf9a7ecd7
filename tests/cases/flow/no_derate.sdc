create_clock -name sclk -period 20.0000 [get_ports {sclk}]
set_timing_derate -late 1.0500
