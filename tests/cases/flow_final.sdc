current_design hko_wake
create_clock -name clk_raw -period 1000.0000 -waveform {0.0000 599.9999} [get_ports {clk_raw}]
set_clock_uncertainty -setup 2.5000 clk_raw
set_propagated_clock [get_clocks {clk_raw}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
