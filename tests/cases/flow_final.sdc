current_design bunip_ctrl
create_clock -name clk -period 10000.0000 [get_ports {clk}]
set_input_delay 2000.0000 -clock [get_clocks {clk}] -add_delay [get_ports {det}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
