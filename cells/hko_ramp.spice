.subckt hko_ramp vdd vss enb hf hfb lfenb vbp vcas rst_a rst_b ramp_a ramp_b

* ramp a source
* the four units run in the 1 mhz range only
xhead_a src_a hfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same header as the reference branches, so both drop alike
xsrc_a1 cas_a vbp src_a vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ four mirror units, one for one with the resistor branch
xsrc_a2 cas_a vbp src_a vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_a3 cas_a vbp src_a vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_a4 cas_a vbp src_a vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* The 32.768 khz source is four units at the mirror's length, two in series by two in
* parallel: a quarter of one mirror unit's w/l (a = 1/4), so the copy holds in weak inversion,
* where one longer unit ran 3% fast at both ends of temperature, and as much gate area as the
* mirror input unit, where one w=12.5 unit left an untrimmed sigma of 4.5% at ss cold.
xhead_a_lf src_a_lf lfenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc_a_lf1 src_a_lfm vbp src_a_lf vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xsrc_a_lf2 src_a_lfm vbp src_a_lf vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xsrc_a_lf3 cas_a vbp src_a_lfm vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xsrc_a_lf4 cas_a vbp src_a_lfm vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xcas_a1 ramp_a vcash cas_a vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ both halves, eight times the replica cascode in hko_ref
xcas_a2 ramp_a vcash cas_a vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_a_lf ramp_a vcas cas_a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sized so that cas_a sits at vbp at ff 105 c

* ramp b source
xhead_b src_b hfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrc_b1 cas_b vbp src_b vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_b2 cas_b vbp src_b vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_b3 cas_b vbp src_b vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_b4 cas_b vbp src_b vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xhead_b_lf src_b_lf lfenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc_b_lf1 src_b_lfm vbp src_b_lf vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xsrc_b_lf2 src_b_lfm vbp src_b_lf vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xsrc_b_lf3 cas_b vbp src_b_lfm vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xsrc_b_lf4 cas_b vbp src_b_lfm vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xcas_b1 ramp_b vcash cas_b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_b2 ramp_b vcash cas_b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_b_lf ramp_b vcas cas_b vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode halves
* At ff 105 c the mirror input of the 32.768 khz range has about 3 u_t of v_sd, and a source at
* a larger v_sd copies 4 to 6% more. Both halves are off in that range and the small lf cascode
* alone holds cas at about vbp, so each source sees the input's own v_sd. A leaking off half
* still passes its current from cas to the ramp, so it costs no accuracy.
xch_n vcas hf vcash vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch_p vcas hfb vcash vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch_u vcash hf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset switches
xrst_a ramp_a rst_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, so the shunted 2.5 uA leaves a few mV at the ramp start
xrst_b ramp_b rst_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* timing capacitors, a b b a along the row for the common centroid
xcap_a1 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ two units of about 1 pF, under the 30 um that the generator draws
xcap_b1 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_b2 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_a2 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends hko_ramp
