create_clock -name sclk -period 20.0000 [get_ports {sclk}]
set_propagated_clock [get_clocks {sclk}]
create_clock -name csn -period 20.0000 -waveform {10.0000 20.0000} [get_ports {csn}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
