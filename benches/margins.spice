hokwakeosc saturation margins and branch currents, schematic only

.include ../cells/hokwakeosc.spice
.include oscillator.spice
.param t_on=1u code=16 code_lf=16 lf=0

* rises 4 to 9 of the range, about 30 us a period in the 32.768 khz range
* At a 50 ns step the gear method held the latch at its metastable point for whole half periods
* at ff_hot in that range, with clk_raw near 0.7 V and about 170 uA through the latch, so 10 ns.
.param t_step={lf > 0.5 ? 10n : 2n} t_stop={lf > 0.5 ? 340u : 18u}

* enable edge through the driver's resistance, range pin from the start
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+2n} {vdd})
ren en_drive core_en 1k
vlf lf_drive 0 {lf > 0.5 ? vdd : 0}
rlf lf_drive core_lf 1k

.save v(vdd) v(core_lf) v(clk_raw) i(vsupply) v(xosc.vd) v(xosc.ramp_a)

* margins
.save @m.xosc.xcore.xramp.xsrc_a1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcore.xramp.xsrc_a1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xcore.xramp.xsrc_a_lf3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcore.xramp.xsrc_a_lf3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xcore.xramp.xcas_a1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcore.xramp.xcas_a1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xcore.xramp.xcas_a_lf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcore.xramp.xcas_a_lf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xcore.xref.xbs.msky130_fd_pr__nfet_01v8[vds] @m.xosc.xcore.xref.xbs.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xosc.xcore.xref.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xosc.xcore.xref.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xosc.xcore.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xosc.xcore.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xosc.xcore.xref.xp1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcore.xref.xp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xcore.xcomp_a.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcore.xcomp_a.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xcore.xcomp_a.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcore.xcomp_a.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* supply switches of each cell
.save @m.xosc.xcore.xref.xh1.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xref.xh1_hf.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xh2.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xref.xh2_hf.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xbh.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xramp.xhead_a.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xramp.xhead_b.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xramp.xhead_a_lf.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xramp.xhead_b_lf.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xcomp_a.xtail_switch.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xcomp_a.xtail_switch_hf.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xcomp_a.xgain.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xcomp_a.xout_p.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xcomp_a.xmirror_diode.msky130_fd_pr__pfet_01v8[id] @m.xosc.xcore.xcomp_a.xmirror_out.msky130_fd_pr__pfet_01v8[id]
.save @m.xosc.xcore.xref.xsk.msky130_fd_pr__nfet_01v8[id] @m.xosc.xcore.xref.xsn.msky130_fd_pr__nfet_01v8[id]
.tran {t_step} {t_stop}

.control
* one thread, since the default threads take twice the cpu time for no speed
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_rise4 when v(clk_raw)=$&half rise=4
meas tran t_rise9 when v(clk_raw)=$&half rise=9

* charging source and cascode that conduct in the range
* The 32.768 khz source is two units in series, so it is read at the lower one, whose drain is cas_a.
if v(core_lf)[0] > half
  let src_vds = @m.xosc.xcore.xramp.xsrc_a_lf3.msky130_fd_pr__pfet_01v8_lvt[vds]
  let src_vdsat = @m.xosc.xcore.xramp.xsrc_a_lf3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let cas_vds = @m.xosc.xcore.xramp.xcas_a_lf.msky130_fd_pr__pfet_01v8_lvt[vds]
  let cas_vdsat = @m.xosc.xcore.xramp.xcas_a_lf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let range_lf = 1
else
  let src_vds = @m.xosc.xcore.xramp.xsrc_a1.msky130_fd_pr__pfet_01v8_lvt[vds]
  let src_vdsat = @m.xosc.xcore.xramp.xsrc_a1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let cas_vds = @m.xosc.xcore.xramp.xcas_a1.msky130_fd_pr__pfet_01v8_lvt[vds]
  let cas_vdsat = @m.xosc.xcore.xramp.xcas_a1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let range_lf = 0
end
print range_lf

* saturation margins, the smallest over the running cycles
* the comparator fires a few mV early by design, so its pair and tail are read with ramp a at 95% of vd
let src_sat = abs(src_vds) - abs(src_vdsat)
let cas_sat = abs(cas_vds) - abs(cas_vdsat)
let bias_sat = abs(@m.xosc.xcore.xref.xbs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xosc.xcore.xref.xbs.msky130_fd_pr__nfet_01v8[vdsat])
let m1_sat = abs(@m.xosc.xcore.xref.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xosc.xcore.xref.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m2_sat = abs(@m.xosc.xcore.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xosc.xcore.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let p1_sat = abs(@m.xosc.xcore.xref.xp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xosc.xcore.xref.xp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_sat = abs(@m.xosc.xcore.xcomp_a.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xosc.xcore.xcomp_a.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_sat = abs(@m.xosc.xcore.xcomp_a.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xosc.xcore.xcomp_a.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_src min src_sat from=$&t_rise4 to=$&t_rise9
meas tran low_cas min cas_sat from=$&t_rise4 to=$&t_rise9
meas tran low_bias min bias_sat from=$&t_rise4 to=$&t_rise9
meas tran low_m1 min m1_sat from=$&t_rise4 to=$&t_rise9
meas tran low_m2 min m2_sat from=$&t_rise4 to=$&t_rise9
meas tran low_p1 min p1_sat from=$&t_rise4 to=$&t_rise9
let ramp_share = v(xosc.ramp_a) / v(xosc.vd)
meas tran t_cross when ramp_share=0.95 rise=1 td=$&t_rise4
meas tran low_tail find tail_sat at=$&t_cross
meas tran low_pair find pair_sat at=$&t_cross
let margin_src_mv = 1e3 * low_src
let margin_cas_mv = 1e3 * low_cas
let margin_bias_mv = 1e3 * low_bias
let margin_m1_mv = 1e3 * low_m1
let margin_m2_mv = 1e3 * low_m2
let margin_p1_mv = 1e3 * low_p1
let margin_tail_mv = 1e3 * low_tail
let margin_pair_mv = 1e3 * low_pair
print margin_src_mv margin_cas_mv margin_bias_mv margin_tail_mv margin_pair_mv margin_m1_mv margin_m2_mv margin_p1_mv

* branch currents through each cell's supply switches of both ranges, averaged over the same cycles
let ref_branches = @m.xosc.xcore.xref.xh1.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xh1_hf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xh2.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xh2_hf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xref.xbh.msky130_fd_pr__pfet_01v8[id]
let ramp_branches = @m.xosc.xcore.xramp.xhead_a.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xramp.xhead_b.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xramp.xhead_a_lf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xramp.xhead_b_lf.msky130_fd_pr__pfet_01v8[id]
let comp_branches = @m.xosc.xcore.xcomp_a.xtail_switch.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xtail_switch_hf.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xgain.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xmirror_diode.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xmirror_out.msky130_fd_pr__pfet_01v8[id] + @m.xosc.xcore.xcomp_a.xout_p.msky130_fd_pr__pfet_01v8[id]
meas tran ref_mean avg ref_branches from=$&t_rise4 to=$&t_rise9
meas tran ramp_mean avg ramp_branches from=$&t_rise4 to=$&t_rise9
meas tran comp_mean avg comp_branches from=$&t_rise4 to=$&t_rise9
meas tran supply_mean avg i(vsupply) from=$&t_rise4 to=$&t_rise9
* the start-up takes supply current only through xsk from vbp, and through xsn from su
let startup_branches = abs(@m.xosc.xcore.xref.xsk.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xosc.xcore.xref.xsn.msky130_fd_pr__nfet_01v8[id])
meas tran startup_mean avg startup_branches from=$&t_rise4 to=$&t_rise9
let ref_ua = 1e6 * abs(ref_mean)
let ramp_ua = 1e6 * abs(ramp_mean)
let comp_a_ua = 1e6 * abs(comp_mean)
let supply_ua = -1e6 * supply_mean
let startup_na = 1e9 * abs(startup_mean)
let rest_ua = supply_ua - ref_ua - ramp_ua - 2 * comp_a_ua
print ref_ua ramp_ua comp_a_ua rest_ua supply_ua startup_na
.endc
.end
