X1 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9
X2 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9
