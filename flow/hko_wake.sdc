# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl

# clock
# A 60% high phase leaves a 400 ns low phase, the shortest that the specification's duty range
# allows, and the low phase is the window in which the gate latch may change. The setup
# uncertainty is five times the 0.5 ns rms period jitter of the specification's stretch row.
create_clock -name clk_raw -period 1000 -waveform {0 600} [get_ports clk_raw]
set_clock_uncertainty -setup 2.5 [get_clocks clk_raw]
set_clock_uncertainty -hold 0.1 [get_clocks clk_raw]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# latches that borrow
# A change of lf seen at a falling edge closes the gate and moves core_lf in the same low phase,
# so the paths into the gate and moved latches start on the edge that opens them. OpenSTA reports
# them as time borrowed with zero slack and charges the borrow to the paths leaving each latch.

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# loop through busy
# busy clears itself through core_en and its own RESET_B. That reset only drives busy low, so the
# RESET_B to Q arc of busy is cut here rather than wherever the timer would break the loop.
set busy_flop [get_cells {busy$*}]
if {[llength $busy_flop] != 1} {
    error "no single register for busy"
}
set_disable_timing -from RESET_B -to Q $busy_flop

# busy and the gate latch
# Synthesis turns the latch's clear into logic on its enable, where core_en meets clk_raw in a
# gating check. busy falls only at an edge where clock_ok, and so the gate, is already low, so
# core_en falling while clk_raw is high cuts no clk_out pulse, and the hold half of that check
# is false from busy.
set_false_path -hold -from $busy_flop -fall_to [get_clocks clk_raw]

# range at the last start
# start_lf is a latch open while the core is stopped, when clk_raw does not run and every register
# that reads it is held clear, so its paths into the clk_raw registers are false.
set start_latch [get_cells {start_lf$*}]
if {[llength $start_latch] != 1} {
    error "no single latch for start_lf"
}
set_false_path -from $start_latch

# asynchronous inputs
# rst_n and en reach the registers only through asynchronous clears. rst_n is released with the
# oscillator stopped, and en is released into the first stage of the synchroniser, so neither has
# a recovery or removal check against clk_raw. Their paths keep a 20 ns bound instead, which also
# covers core_en, the enable of the analog core. lf is sampled by one flop on each edge of clk_raw
# and passes to core_lf while the core is stopped, so it takes the same bound.
set async_inputs [get_ports {rst_n en lf}]
set_max_delay 20 -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs
# clock_ok is sampled in the clk_out domain, with a fifth of the period left outside. core_en
# and core_lf have no clock, so their paths get the same bound as the inputs. clk_out is the
# gated clock itself and has no output delay.
set outside [at_mean_arrival clk_raw]
set_output_delay {*}$outside 200 [get_ports clock_ok]
set_max_delay 20 -to [get_ports {core_en core_lf}]
set_false_path -hold -to [get_ports {core_en core_lf}]
