diode geometry in square microns and microns
.subckt clamp a b
xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12 ; 3 um square
xd2 b 0 sky130_fd_pr__diode_pd2nw_05v5 area={3*3} perim={4*3}
d3 a 0 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 pj=2
xd4 a 0 sky130_fd_pr__diode_pw2nd_05v5
+ area=4
* a comment line between continuations
+ perim=8 $ 2 um square
.ends
