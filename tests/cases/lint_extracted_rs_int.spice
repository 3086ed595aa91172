* extracted core with one diode mended and two not
.subckt core vd vss
X0 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9 rs_int=0
X1 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9
X2 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9 rs_int=1
X3 vd vss sky130_fd_pr__diode_pd2nw_05v5 perim=12 area=9
C0 vd vss 1.2f
.ends
