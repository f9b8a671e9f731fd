current_design sequencer
create_clock -name clk -period 48.8300 [get_ports {clk}]
set_input_delay 37.8300 -clock [get_clocks {clk}] -add_delay [get_ports {bit_d}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
