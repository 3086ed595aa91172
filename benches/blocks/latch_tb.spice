hko_latch block bench

* corner is the section name below, tt, ss or ff
* ss runs at 1.6 V and -40 C, ff at 1.95 V and 105 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/hko_latch.spice
.param supply=1.8
.temp 27
.option gmin=1e-15

.param t_on=1u t_set=1.5u t_reset=2.5u t_slow_set=3.5u t_slow_reset=4.5u
.param t_set_again=5u t_off=5.5u t_on2=6u t_end=6.5u

* supply
vsupply vdd 0 {supply}

* enable pair, rail to rail
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+1n} {supply} {t_off} {supply} {t_off+1n} 0 {t_on2} 0 {t_on2+1n} {supply})
ren en_drive en 1k
venb enb_drive 0 pwl(0 {supply} {t_on} {supply} {t_on+1n} 0 {t_off} 0 {t_off+1n} {supply} {t_on2} {supply} {t_on2+1n} 0)
renb enb_drive enb 1k

* comparator edges, 2 ns and then 20 ns
vset_a set_a_drive 0 pwl(0 0 {t_set} 0 {t_set+2n} {supply} {t_set+30n} {supply} {t_set+32n} 0
+ {t_slow_set} 0 {t_slow_set+20n} {supply} {t_slow_set+50n} {supply} {t_slow_set+70n} 0
+ {t_set_again} 0 {t_set_again+2n} {supply} {t_set_again+30n} {supply} {t_set_again+32n} 0)
rset_a set_a_drive set_a 1k
vset_b set_b_drive 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {supply} {t_reset+30n} {supply} {t_reset+32n} 0
+ {t_slow_reset} 0 {t_slow_reset+20n} {supply} {t_slow_reset+50n} {supply} {t_slow_reset+70n} 0)
rset_b set_b_drive set_b 1k
cset_a set_a 0 20f
cset_b set_b 0 20f

xlatch vdd 0 en enb set_a set_b rst_a rst_b clk_raw hko_latch

* ramps with their reset switches
iramp_a 0 ramp_a 2.5u
cramp_a ramp_a 0 2p
xswitch_a ramp_a rst_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iramp_b 0 ramp_b 2.5u
cramp_b ramp_b 0 2p
xswitch_b ramp_b rst_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock load
cclock clk_raw 0 50f

.tran 0.05n {t_end}

* figures
.meas tran sleep avg i(vsupply) from=0.5u to=0.95u
.meas tran running avg i(vsupply) from={t_set - 100n} to={t_reset + 400n}
.meas tran sleep_na param='-sleep*1e9'
.meas tran idd_ua param='-running*1e6'

.meas tran rst_a_off when v(rst_a)={supply/2} td={t_on} fall=1
.meas tran t_en_rst_a_ns param='(rst_a_off - t_on - 0.5n)*1e9'
.meas tran en_rst_b_min_v min v(rst_b) from={t_on} to={t_set}
.meas tran en_clk_max_v max v(clk_raw) from={t_on} to={t_set}

.meas tran set_mid when v(set_a)={supply/2} td={t_set} rise=1
.meas tran rst_a_on when v(rst_a)={supply/2} td={t_set} rise=1
.meas tran rst_b_off when v(rst_b)={supply/2} td={t_set} fall=1
.meas tran clk_on when v(clk_raw)={supply/2} td={t_set} rise=1
.meas tran clk_rise trig v(clk_raw) val={0.1*supply} td={t_set} rise=1 targ v(clk_raw) val={0.9*supply} td={t_set} rise=1
.meas tran t_set_rst_a_ns param='(rst_a_on - set_mid)*1e9'
.meas tran t_set_rst_b_ns param='(rst_b_off - set_mid)*1e9'
.meas tran t_set_clk_ns param='(clk_on - set_mid)*1e9'
.meas tran clk_rise_ns param='clk_rise*1e9'

.meas tran reset_mid when v(set_b)={supply/2} td={t_reset} rise=1
.meas tran clk_off when v(clk_raw)={supply/2} td={t_reset} fall=1
.meas tran clk_fall trig v(clk_raw) val={0.9*supply} td={t_reset} fall=1 targ v(clk_raw) val={0.1*supply} td={t_reset} fall=1
.meas tran t_reset_clk_ns param='(clk_off - reset_mid)*1e9'
.meas tran clk_fall_ns param='clk_fall*1e9'

.meas tran slow_rst_a_first when v(rst_a)={supply/2} from={t_slow_set} to={t_slow_reset} rise=1
.meas tran slow_rst_a_last when v(rst_a)={supply/2} from={t_slow_set} to={t_slow_reset} rise=last
.meas tran slow_rst_b_first when v(rst_b)={supply/2} from={t_slow_set} to={t_slow_reset} fall=1
.meas tran slow_rst_b_last when v(rst_b)={supply/2} from={t_slow_set} to={t_slow_reset} fall=last
.meas tran slow_rst_a_min min v(rst_a) from={t_slow_set + 25n} to={t_slow_reset}
.meas tran slow_rst_b_max max v(rst_b) from={t_slow_set + 25n} to={t_slow_reset}
.meas tran slow_extra_edges_ns param='(slow_rst_a_last - slow_rst_a_first + slow_rst_b_last - slow_rst_b_first)*1e9'
.meas tran slow_rst_a_dip_v param='supply - slow_rst_a_min'
.meas tran slow_rst_b_bump_v param='slow_rst_b_max'

.meas tran off_rst_a_v min v(rst_a) from={t_off + 20n} to={t_on2}
.meas tran off_rst_b_v min v(rst_b) from={t_off + 20n} to={t_on2}
.meas tran off_clk_v max v(clk_raw) from={t_off + 20n} to={t_on2}
.meas tran rst_a_off2 when v(rst_a)={supply/2} td={t_on2} fall=1
.meas tran t_en2_rst_a_ns param='(rst_a_off2 - t_on2 - 0.5n)*1e9'

.control
set num_threads=1
.endc

.end
