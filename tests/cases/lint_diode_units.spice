diode geometry in metres
.subckt clamp a b
xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9u perim=12u
xd2 a b sky130_fd_pr__diode_pw2nd_05v5 area=9e-12 perim=1.2e-5
xd3 a b sky130_fd_pr__diode_pw2nd_05v5 area={3u*3u} perim=12
.ends
