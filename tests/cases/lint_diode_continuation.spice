diode geometry split over continuation lines
.subckt clamp a b
xd1 a b
+ sky130_fd_pr__diode_pw2nd_05v5
+ area=9p
+ perim=12
.ends
