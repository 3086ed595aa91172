.subckt hko_ramp vdd vss enb hfb vbp vcas rst_a rst_b ramp_a ramp_b

* ramp a source
* The 32.768 khz range runs one unit of four (a = 1/4) by turning off the header of the other
* three, so their gates stay on vbp and no switch lies in the current path. Gate switches would
* leave lvt units at v_gs = 0, which leak about as much as the ramp current at ff 105 c.
xhead_a src_a enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the reference branches' header density, so all drop alike
xhead_a_hf src_a_hf hfb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsrc_a1 cas_a vbp src_a vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ four mirror units, one for one with the resistor branch
xsrc_a2 cas_a vbp src_a_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_a3 cas_a vbp src_a_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_a4 cas_a vbp src_a_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcas_a ramp_a vcas cas_a vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ eight times the replica cascode in hko_ref

* ramp b source
xhead_b src_b enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xhead_b_hf src_b_hf hfb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsrc_b1 cas_b vbp src_b vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_b2 cas_b vbp src_b_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_b3 cas_b vbp src_b_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsrc_b4 cas_b vbp src_b_hf vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcas_b ramp_b vcas cas_b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* reset switches
xrst_a ramp_a rst_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, so the shunted 2.5 uA leaves a few mV at the ramp start
xrst_b ramp_b rst_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* timing capacitors, a b b a along the row for the common centroid
xcap_a1 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ two units of about 1 pF, under the 30 um that the generator draws
xcap_b1 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_b2 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_a2 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends hko_ramp
