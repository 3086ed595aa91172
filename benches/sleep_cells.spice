hokwakeosc sleep current of each cell, schematic only

.include ../cells/hokwakeosc.spice
.option gmin=1e-15
.param t_stop=2u lf=0

* core_en held low through the driver's resistance, code 16 of both buses, core_lf of the range
ven en 0 0
ren en core_en 1k
vlf core_lf 0 {lf > 0.5 ? vdd : 0}
vsupply vdd 0 {vdd}
xosc vdd 0 core_en core_lf 0 0 0 0 vdd 0 0 0 0 vdd clk_raw hokwakeosc
cclk clk_raw 0 20f

.save i(vsupply)
.save @m.xosc.xcore.xref.xh1.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xref.xh1_hf.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xh2.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xref.xh2_hf.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xbh.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xref.xcu.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xie_p.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xref.xlf_p.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xhf_p1.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xref.xhf_p2.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xhi_p.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xref.xle_p1.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xle_p2.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xramp.xhead_a.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xramp.xhead_b.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xramp.xhead_a_lf.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xramp.xhead_b_lf.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xramp.xch_u.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xcomp_a.xtail_switch.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xcomp_a.xtail_switch_hf.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xcomp_a.xen_p.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xcomp_a.xmirror_diode.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xcomp_a.xmirror_out.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xcomp_a.xmirror_park.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xcomp_a.xgain.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xcomp_a.xout_p.msky130_fd_pr__pfet_01v8[id]
.tran 10n {t_stop}

.control
* one thread, since the default threads take twice the cpu time for no speed
set num_threads=1
run

* drain currents of the devices on vdd in each cell, the rest is the latch, the tap tree and the wells
let ref_leak = @m.xosc.xcore.xref.xh1.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xh1_hf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xh2.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xh2_hf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xbh.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xcu.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xie_p.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xlf_p.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xhf_p1.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xhf_p2.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xhi_p.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xle_p1.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xle_p2.msky130_fd_pr__pfet_01v8[id]
let ramp_leak = @m.xosc.xcore.xramp.xhead_a.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xramp.xhead_b.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xramp.xhead_a_lf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xramp.xhead_b_lf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xramp.xch_u.msky130_fd_pr__pfet_01v8[id]
let comp_leak = @m.xosc.xcore.xcomp_a.xtail_switch.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xtail_switch_hf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xen_p.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xmirror_diode.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xmirror_out.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xmirror_park.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xgain.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xout_p.msky130_fd_pr__pfet_01v8[id]
meas tran ref_mean avg ref_leak from=1u to=2u
meas tran ramp_mean avg ramp_leak from=1u to=2u
meas tran comp_mean avg comp_leak from=1u to=2u
meas tran supply_mean avg i(vsupply) from=1u to=2u
let ref_na = 1e9 * abs(ref_mean)
let ramp_na = 1e9 * abs(ramp_mean)
let comp_a_na = 1e9 * abs(comp_mean)
let idd_na = -1e9 * supply_mean
let rest_na = idd_na - ref_na - ramp_na - 2 * comp_a_na
print ref_na ramp_na comp_a_na rest_na idd_na
.endc
.end
