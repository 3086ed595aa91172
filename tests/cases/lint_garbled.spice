diode bench
xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 ÿþ perim=12
