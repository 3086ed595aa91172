.subckt hko_ref vdd vss core_en core_lf enb hf hfb lfenb vbp vbpm vcas vd vg rtop

* enable inverter
xie_p enb core_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie_n enb core_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* range enable, hfb low only while running in the 1 mhz range
xlf_p lfb core_lf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlf_n lfb core_lf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhf_p1 hfb core_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhf_p2 hfb lfb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhf_n1 hfb core_en hf_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhf_n2 hf_mid lfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_p hf hfb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_n hf hfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lfenb low only while running in the 32.768 khz range
xle_p1 lfenb core_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xle_p2 lfenb core_lf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xle_n1 lfenb core_en lf_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xle_n2 lf_mid core_lf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* resistor branch, pmos diode-connected over m2 and the timing resistor
* The 32.768 khz range keeps one unit of each mirror on, so that the mirror runs at four times
* the current density it would have with all four and stays out of deep weak inversion.
xh2 s2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xh2_hf s2_hf hfb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* w/l 100 at l=2 keeps v_sg near 0.7 v at ss cold with low clm
xp2a vbp vbp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2b vbp vbp s2_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2c vbp vbp s2_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2d vbp vbp s2_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* k = 8 units, whose ptat share of v_r offsets the resistor tempco and the comparator delay's
* rise with temperature. At k = 3 the extracted oscillator fell 3.7 to 4.7% from -40 to 105 C.
* m1 and m2 at l=4, because the drain of m2 follows vdd through vbp and at l=2 its
* drain-induced shift raised v_r by about 0.5% from 1.6 to 1.95 V
xm2a vbp vg rtop vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b vbp vg rtop vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* In the 32.768 khz range six m2 units are turned off at their gates, so that no switch lies
* in series with the pair. There the diode sits near 0.33 v at ff 105 c and the ptat share of
* v_r grows as 1/v_d, so k = 2 keeps the hot end within 3% (an estimate from the held core on
* the schematic, where k = 3 gave 4.2% at ff 105 c against 27 c).
xm2c vbp vgh rtop vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d vbp vgh rtop vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2e vbp vgh rtop vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2f vbp vgh rtop vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2g vbp vgh rtop vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2h vbp vgh rtop vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgh_n vg hf vgh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgh_p vg hfb vgh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pfet passes vg near vdd at ss cold, where the nfet alone is off
xgh_d vgh hfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* diode branch, m1 diode-connected over the diode
xh1 s1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xh1_hf s1_hf hfb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xp1a vg vbpm s1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xp1b vg vbpm s1_hf vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xp1c vg vbpm s1_hf vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xp1d vg vbpm s1_hf vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* the w/l of xp2 at twice its length, so that the current moves less as v_sd (vdd - vg)
* follows the supply
* one unit of the pair
xm1 vg vg vd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diode units in an isolated p-well
* The deep n-well and its ring go on vd, so the vertical npn collects back into the anode.
* rs_int=0 drops the model's 1 nohm series resistor, whose 1e10 S internal node leaves vd
* chattering by millivolts in transient and stalls every run.
xd1 vd vss sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12 rs_int=0
xd2 vd vss sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12 rs_int=0
* threshold hold and start kick
* xcd holds the threshold against comparator kickback. xck lifts vd by about 0.3 V on the
* core_en edge and so speeds the start. It also carries vd past 0.1 V on a fast edge, which
* ngspice needs: its diode model puts a charge step into the sidewall there (it uses the
* bottom junction's F1), and a run that crosses it on a fraction of a microamp stalls.
xcd vd vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.5 pF
xck core_en vd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.13 pF, a sixth of the vd node

* cascode bias for the charging sources
* The replica stack runs at one eighth of the mirror input and ramp cascode currents, so vcas
* holds the charging sources at a v_sd that tracks the mirror input's v_sg at any supply.
xbh bias_supply enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV at the two branches' 0.6 uA, like xh2
xbc vbn vbp bias_supply vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ one eighth of the mirror input, about 0.3 uA
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w/l 4 lowers the v_dsat of xbs, which keeps 84 mV at ss cold and code 28
xbs vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbr replica replica bias_supply vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ mirror input density, so replica sits near vbp
xbk vcas vcas replica vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice one eighth of a ramp cascode, so vcas sits higher for xbs and the sources still keep 87 mV at ff hot
* vcas starts from vss, so the cascodes are on while the bias settles
xbz vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up, pulls vbp down while vg is low
* xcs lifts su to about 0.7 of vdd on the core_en edge, or with vdd while en is held high,
* and su keeps that charge until xsn pulls it down once vg is up, so the start-up draws
* no current while the loop runs. In power-down xsd holds su at vss.
xcs su core_en sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF against about 50 fF on su with its wiring
xsn su vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so it takes little of the lift while enb falls
xsk vbp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xcu vbp core_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg vg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vd is pulled to vss in power-down, so every wake starts from the same vd and a run does not
* creep through the diode model's sidewall charge step at 0.1 V for microseconds
xcv vd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hko_ref
