* hko_core, extracted by Magic
.subckt hko_core vdd vss ramp_a ramp_b vd
X0 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9
X1 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9
X2 ramp_a vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X3 ramp_a vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X4 ramp_b vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X5 ramp_b vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 ramp_a vss 1e-13
Cw1 vss ramp_b 90f
Cw2 ramp_a ramp_b 1.5e-15
.ends
