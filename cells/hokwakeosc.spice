.subckt hokwakeosc vdd vss core_en t0 t1 t2 t3 t4 clk_raw

xref vdd vss core_en enb vbp vbp vcas vd rtop hko_ref
xrtim vdd vss rtop t0 t1 t2 t3 t4 hko_rtim
xramp vdd vss enb vbp vcas rst_a rst_b ramp_a ramp_b hko_ramp
xcomp_a vdd vss enb vbp ramp_a vd set_a hko_comp
xcomp_b vdd vss enb vbp ramp_b vd set_b hko_comp
xlatch vdd vss core_en enb set_a set_b rst_a rst_b clk_raw hko_latch

* wire loads between blocks, estimated
cw_vbp vbp vss 40f
cw_vcas vcas vss 20f
cw_vd vd vss 40f
cw_rtop rtop vss 20f
cw_rst_a rst_a vss 10f
cw_rst_b rst_b vss 10f
cw_set_a set_a vss 5f
cw_set_b set_b vss 5f
cw_enb enb vss 30f
.ends hokwakeosc
