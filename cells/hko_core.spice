.subckt hko_core vdd vss core_en enb rtop rst_a rst_b set_a set_b vd vg vbp vbpm vcas ramp_a ramp_b

xref vdd vss core_en enb vbp vbpm vcas vd vg rtop hko_ref
xramp vdd vss enb vbp vcas rst_a rst_b ramp_a ramp_b hko_ramp
xcomp_a vdd vss enb vbp ramp_a vd set_a hko_comp
xcomp_b vdd vss enb vbp ramp_b vd set_b hko_comp
.ends hko_core
