.subckt hko_comp vdd vss enb hfb vbp inp inn out

* local enable
xen_p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=0.5 because a pfet_01v8 at l=0.15 leaks about 100 nA/um at ff 105 C
xen_n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, its edge only paces the enable

* tail source
xtail_switch tail_supply enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtail_switch_hf tail_supply_hf hfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the two switches keep w/l=5 a unit, a few mV at 0.7 uA, and block the lvt leakage in power-down
* One unit of five runs in the 32.768 khz range, where it copies the one mirror input unit on
* and so carries the whole reference current.
xtail1 tail vbp tail_supply vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail2 tail vbp tail_supply_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail3 tail vbp tail_supply_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail4 tail vbp tail_supply_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail5 tail vbp tail_supply_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* five units of the mirror input's own size, about 3.1 uA
* At l=1 the tail current rose 11% from 1.6 to 1.95 V and the comparator got faster at the high
* supply, which raised the frequency.

* input pair
xinput_p fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.25 l=2 nf=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08
xinput_n fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.25 l=2 nf=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08
* w/l=4 raises the common source, so the pair keeps its saturation margin at ff 105 c and the
* lowest code also in the 32.768 khz range, where vd is about 90 mv lower. The area stays
* 16.5 um2, about 4 mv offset sigma.

* folded mirrors
xfold_p_diode fold_p fold_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfold_p_out first fold_p foot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfold_n_diode fold_n fold_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfold_n_out mirror fold_n foot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt at w/l=8.6 holds the pair drains near 0.42 V at ff 105 C, below the common source there
xfoot_switch foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w/l=20, shared by the three lvt nfets that drive first, mirror and second
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=0.5 keeps this pole short, it sits in the delay path
xmirror_out first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
* 20% wider than its diode on purpose, so that the comparator fires about 10 mV early and hides part of the lag on first
xmirror_park mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the mirror off in power-down, otherwise it wakes up at 0 V and kicks first high
xfirst_clamp first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size to keep first low in power-down and at enable

* second stage
* A pfet input trips where first sits one v_sg below vdd, as the mirror node does, so the mirror
* output and the two fold outputs see the same drain voltages as their partners at any supply.
xgain second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small, first swings up to vdd - v_sg before it trips and its gate is most of the load there
xgain_load second fold_n foot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* one copy of the inn side current, off until the ramp nears vd, so the stage draws no idle current
* first is clamped low in power-down, so xgain also holds second high and out low there

* output inverter
xout_p out second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* l=0.25 for hot leakage, w=1.5 gives a sub-ns rising edge into 25 fF
xout_n out second vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small, the falling edge is not timed

.ends hko_comp
