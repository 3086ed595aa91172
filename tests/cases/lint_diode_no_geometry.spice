diode with no geometry
.subckt clamp a b
xd1 a b sky130_fd_pr__diode_pw2nd_05v5
xd2 a b sky130_fd_pr__diode_pw2nd_05v5 area=9
.ends
