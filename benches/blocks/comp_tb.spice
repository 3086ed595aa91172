hko_comp block bench

* corner is the section name below, tt, ss or ff
* ss runs at 1.6 V, vd 0.72 V and -40 C, ff at 1.95 V, vd 0.45 V and 105 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/hko_comp.spice
.param supply=1.8 vd=0.60
.temp 27
.option gmin=1e-15

.param t_on=1u t_release=2u
* reset 50 ns after the expected crossing, about when the latch would do it
.param t_reset={t_release + vd/1.25e6 + 50n}

* supplies
vsupply vdd 0 {supply}
vbias_supply bias_vdd 0 {supply}

* enable
venb enb_drive 0 pwl(0 {supply} {t_on} {supply} {t_on+1n} 0)
renb enb_drive enb 1k
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+1n} {supply})
ren en_drive en 1k

* bias reference
xref_switch ref_supply enb bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref1 vbp vbp ref_supply bias_vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xref2 vbp vbp ref_supply bias_vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xref3 vbp vbp ref_supply bias_vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xref4 vbp vbp ref_supply bias_vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
iref vbp 0 pwl(0 0 {t_on} 0 {t_on+1n} 2.5u)
* vbp sits at the supply in power-down, sleep current is the same with it at 0 V
xref_park vbp en bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp with reset switch
iramp 0 inp 2.5u
cramp inp 0 2p
vreset reset_drive 0 pwl(0 {supply} {t_release} {supply} {t_release+1n} 0 {t_reset} 0 {t_reset+1n} {supply})
rreset reset_drive reset 1k
xreset inp reset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold through the diode resistance
vvd vd_drive 0 {vd}
rvd vd_drive inn 13k

xcomp vdd 0 enb enb vbp inp inn out hko_comp

* output load, 20 fF and one latch input
cout out 0 20f
xlatch_p latch_in out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n latch_in out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.tran 0.1n {t_reset + 300n}

* figures
.meas tran sleep avg i(vsupply) from=0.6u to=0.95u
.meas tran running avg i(vsupply) from=1.7u to=1.95u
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
