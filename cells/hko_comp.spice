.subckt hko_comp vdd vss enb vbp inp inn out

* local enable
xen_p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=0.5 because a pfet_01v8 at l=0.15 leaks about 100 nA/um at ff 105 C
xen_n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, its edge only paces the enable

* tail source
xtail_switch tail_supply enb vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
* w/l=25 drops a few mV at 4 uA and blocks the lvt leakage in power-down
xtail1 tail vbp tail_supply vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtail2 tail vbp tail_supply vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtail3 tail vbp tail_supply vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtail4 tail vbp tail_supply vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtail5 tail vbp tail_supply vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* five copies of the w=25 l=1 bias unit, 3.1 uA nominal

* input pair
xinput_p fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 nf=1 ad=9.57 as=9.57 pd=66.58 ps=66.58
xinput_n fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 nf=1 ad=9.57 as=9.57 pd=66.58 ps=66.58
* w/l=66 keeps the pair in weak inversion for headroom, 16.5 um2 gives about 4 mV offset sigma

* folded mirrors
xfold_p_diode fold_p fold_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfold_p_out first fold_p foot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfold_n_diode fold_n fold_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfold_n_out mirror fold_n foot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt at w/l=8.6 holds the pair drains near 0.42 V at ff 105 C, enough below the 0.56 V common source there
xfoot_switch foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w/l=20, shared by the three lvt nfets that drive first, mirror and second
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=0.5 keeps this pole short, it sits in the delay path
xmirror_out first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
* 20% wider than its diode on purpose, so that with channel-length modulation the comparator fires 5 to 24 mV early and hides most of the lag on first
xmirror_park mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the mirror off in power-down, otherwise it wakes up at 0 V and kicks first high
xfirst_clamp first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size to keep first low in power-down and at enable

* second stage
xgain_switch gain_supply enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w/l=20 for the lvt load leakage
xgain_load second vbp gain_supply vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* one bias unit, about 1 uA, so second has little drain capacitance
xgain second first foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt and small so first trips it near 0.5 V with a few fF of gate
xsecond_pullup second en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size to hold second high, and so out low, in power-down

* output inverter
xout_p out second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* l=0.25 for hot leakage, w=1.5 gives a sub-ns rising edge into 25 fF
xout_n out second vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small, the falling edge is not timed

.ends hko_comp
