.subckt hko_latch vdd vss en enb set_a set_b rst_a rst_b clk_raw

* set side, qb = nor(set_a, q)
xset_p1 set_mid set_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xset_p2 qb q set_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* every pfet here is l=0.25 or longer, because at l=0.15 one leaks about 100 nA/um at ff 105 C
xset_n1 qb set_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small so each input loads a comparator with only a few fF

* reset side, q = nor(set_b, enb, qb)
xreset_p1 reset_top set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p2 reset_mid enb reset_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p3 q qb reset_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=2 for the three in series
xreset_n1 q set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_n2 q enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_n3 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as the set side

* state inverse
xstate_p qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstate_n qn q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* rst_a is built from qn, not qb, so that exactly one ramp runs even while both sets are high

* ramp a reset, rst_a = nand(qn, en)
xrst_a_p1 rst_a qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_a_p2 rst_a en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w=1 charges the 10 fF switch gate in well under 1 ns
xrst_a_n1 rst_a qn rst_a_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_a_n2 rst_a_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w=1 for the two in series

* ramp b reset, rst_b = nand(q, en)
xrst_b_p1 rst_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_b_p2 rst_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirrors the ramp a driver so both resets switch alike
xrst_b_n1 rst_b q rst_b_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_b_n2 rst_b_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as for rst_a

* clock buffer, clk_raw = q
xclock_p clk_raw qn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* w=3 gives a 0.6 ns rise into 50 fF at ss 1.6 V
xclock_n clk_raw qn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* half the pfet width, the fall is still the faster edge

.ends hko_latch
