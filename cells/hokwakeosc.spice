.subckt hokwakeosc vdd vss core_en core_lf t0 t1 t2 t3 t4 t_lf0 t_lf1 t_lf2 t_lf3 t_lf4 clk_raw

* the mirror gate vbpm is a port of the core so that the ref bench can break the loop there
xcore vdd vss core_en core_lf enb rtop rst_a rst_b set_a set_b vd vg vbp vbp vcas ramp_a ramp_b hko_core
xrtim vdd vss rtop core_lf t0 t1 t2 t3 t4 t_lf0 t_lf1 t_lf2 t_lf3 t_lf4 hko_rtim
xlatch vdd vss core_en enb set_a set_b rst_a rst_b clk_raw hko_latch

.ends hokwakeosc
