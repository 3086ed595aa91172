.subckt hko_core vdd vss core_en core_lf enb rtop rst_a rst_b set_a set_b vd vg vbp vbpm vcas ramp_a ramp_b

xref vdd vss core_en core_lf enb hf hfb lfenb vbp vbpm vcas vd vg rtop hko_ref
xramp vdd vss enb hf hfb lfenb vbp vcas rst_a rst_b ramp_a ramp_b hko_ramp
xcomp_a vdd vss enb hfb vbp ramp_a vd set_a hko_comp
xcomp_b vdd vss enb hfb vbp ramp_b vd set_b hko_comp
.ends hko_core
