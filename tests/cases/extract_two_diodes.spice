* hko_core, extracted by Magic
.subckt hko_core vdd vss vd vg rtop
X0 vg vg vd vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X1 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9
X2 vbp vg rtop vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X3 vd vss sky130_fd_pr__diode_pw2nd_05v5
+ perim=12 area=9
X4 vd vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
C0 vd vss 20f
.ends
