diode geometry left at a symbol's defaults
.subckt clamp a b
xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1e12 perim=4e6
xd2 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=4e6
xd3 a b sky130_fd_pr__diode_pw2nd_05v5 area={1e12*1} perim=12
xd4 a b sky130_fd_pr__diode_pw2nd_05v5 area=1e6 perim=4e3
.ends
