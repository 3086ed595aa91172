hko_comp block bench

* corner is the section name below, tt, ss or ff
* ss runs at 1.6 V, vd 0.72 V and -40 C, ff at 1.95 V, vd 0.45 V and 105 C
* lf=1 biases the comparator as in the 32.768 khz range, one tail unit on and hfb high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/hko_comp.spice
.param supply=1.8 vd=0.60
.param lf=0
.temp 27
.option gmin=1e-15
* At ss and -40 C the power-down operating point needs more than the default 100 Newton
* iterations, and with gmin this low the gmin and source stepping after them fail too.
.option itl1=1000

* reference current at tt and code 16 in the range, of which a ramp takes a quarter in the 32.768 khz range
.param iref={lf > 0.5 ? 0.3u : 2.5u}
.param iramp={lf > 0.5 ? iref/4 : iref}
* the diode's small-signal resistance goes as 1/iref
.param rd={13k * 2.5u / iref}

* vbp settles from the supply on iref alone, within about 10 us in the 32.768 khz range
.param t_on=1u t_release={lf > 0.5 ? 20u : 2u}
* reset after the expected crossing, about when the latch would do it
.param t_late={lf > 0.5 ? 1u : 50n} t_step={lf > 0.5 ? 1n : 0.1n}
.param c_ramp=2p
.param t_reset={t_release + vd*c_ramp/iramp + t_late}

* supplies
vsupply vdd 0 {supply}
vbias_supply bias_vdd 0 {supply}

* enable
venb enb_drive 0 pwl(0 {supply} {t_on} {supply} {t_on+1n} 0)
renb enb_drive enb 1k
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+1n} {supply})
ren en_drive en 1k
vhfb hfb_drive 0 pwl(0 {supply} {t_on} {supply} {t_on+1n} {lf > 0.5 ? supply : 0})
rhfb hfb_drive hfb 1k

* bias reference
xref_switch ref_supply enb bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref_switch_hf ref_supply_hf hfb bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xref1 vbp vbp ref_supply bias_vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xref2 vbp vbp ref_supply_hf bias_vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xref3 vbp vbp ref_supply_hf bias_vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xref4 vbp vbp ref_supply_hf bias_vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
iref vbp 0 pwl(0 0 {t_on} 0 {t_on+1n} {iref})
* vbp sits at the supply in power-down, sleep current is the same with it at 0 V
xref_park vbp en bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp with reset switch
iramp 0 inp {iramp}
cramp inp 0 {c_ramp}
vreset reset_drive 0 pwl(0 {supply} {t_release} {supply} {t_release+1n} 0 {t_reset} 0 {t_reset+1n} {supply})
rreset reset_drive reset 1k
xreset inp reset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold through the diode resistance
vvd vd_drive 0 {vd}
rvd vd_drive inn {rd}

xcomp vdd 0 enb hfb vbp inp inn out hko_comp

* output load, 20 fF and one latch input
cout out 0 20f
xlatch_p latch_in out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n latch_in out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.tran {t_step} {t_reset + 300n}

* figures
.meas tran sleep avg i(vsupply) from=0.6u to=0.95u
.meas tran running avg i(vsupply) from={t_release - 0.3u} to={t_release - 0.05u}
.meas tran tripped avg i(vsupply) from={t_reset - 20n} to={t_reset - 2n}
.meas tran cycle avg i(vsupply) from={t_release} to={t_reset + 250n}
.meas tran en_out_max_v max v(out) from={t_on} to={t_release}
.meas tran t_cross when v(inp)=v(inn) td={t_release} cross=1
.meas tran t_out when v(out)={supply/2} td={t_release} rise=1
.meas tran out_rise trig v(out) val={0.1*supply} td={t_release} rise=1 targ v(out) val={0.9*supply} td={t_release} rise=1
.meas tran t_out_fall when v(out)={supply/2} td={t_reset} fall=1
.meas tran inn_max max v(inn) from={t_reset} to={t_reset + 200n}
.meas tran inn_min min v(inn) from={t_reset} to={t_reset + 200n}
.meas tran inn_back when v(inn)={vd - 1m} td={t_reset + 2n} rise=1
.meas tran t_d_ns param='(t_out - t_cross)*1e9'
.meas tran t_fall_ns param='(t_out_fall - t_reset)*1e9'
.meas tran out_rise_ns param='out_rise*1e9'
.meas tran idd_ua param='-running*1e6'
.meas tran idd_tripped_ua param='-tripped*1e6'
.meas tran idd_ramp_ua param='-cycle*1e6'
.meas tran sleep_na param='-sleep*1e9'
.meas tran kick_up_mv param='(inn_max - vd)*1e3'
.meas tran kick_down_mv param='(vd - inn_min)*1e3'
.meas tran kick_mv param='max(kick_up_mv, kick_down_mv)'
.meas tran kick_settle_ns param='(inn_back - t_reset)*1e9'

.control
set num_threads=1
.endc

.end
