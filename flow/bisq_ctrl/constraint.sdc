# BISQ code register constraints

current_design bisq_ctrl

# Clocks
set period 20.0
create_clock -name sclk -period $period [get_ports sclk]

# csn rises at least half a period after the last rising sclk edge, and the next frame's
# first sclk edge comes later still, so csn is timed as a clock of the same period that
# rises half a period after sclk.
create_clock -name csn -period $period -waveform [list [expr {$period / 2}] $period] [get_ports csn]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Hold sdi 5 ns either side of rising sclk
set_input_delay -clock sclk -max [expr {$period - 5.0}] [get_ports sdi]
set_input_delay -clock sclk -min 5.0 [get_ports sdi]

# rst_n is released with the bus idle, at least half a period before the next edge of
# either clock, so it is timed as a half-period bound on the reset tree instead of
# against one clock.
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Time the code outputs from csn
set outputs [all_outputs]
set_output_delay -clock csn -max [expr {0.2 * $period}] $outputs
set_output_delay -clock csn -min 0.0 $outputs
