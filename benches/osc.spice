hokwakeosc oscillator at the reset code

.include ../cells/hokwakeosc.spice
.param t_on=1u t_stop=18u

* supply and enable
vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+2n} {vdd})
ren en_drive core_en 1k

* code 16
vt4 t4 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xosc vdd 0 core_en t0 t1 t2 t3 t4 clk_raw hokwakeosc
cclk clk_raw 0 20f

.save v(vdd) v(clk_raw) i(vsupply) v(xosc.vd) v(xosc.rtop) v(xosc.vbp) v(xosc.ramp_a)
.save @m.xosc.xramp.xsrc_a1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xramp.xsrc_a1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xcomp_a.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcomp_a.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xcomp_a.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xcomp_a.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xref.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xosc.xref.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xosc.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xosc.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xosc.xref.xp1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xref.xp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xramp.xcas_a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xosc.xramp.xcas_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xosc.xref.xbs.msky130_fd_pr__nfet_01v8[vds] @m.xosc.xref.xbs.msky130_fd_pr__nfet_01v8[vdsat]
.tran 2n {t_stop}

.control
run
let vdd_level = v(vdd)[0]
let half = vdd_level / 2

* started when clk_raw has ten rail-to-rail rising edges
let high = v(clk_raw) gt half
let last = length(time) - 1
let edges = (high[1,last] - high[0,last - 1]) gt 0.5
let rises = mean(edges) * length(edges)
meas tran clk_min min v(clk_raw) from=1e-6
meas tran clk_max max v(clk_raw) from=1e-6
let swing = (clk_max - clk_min) / vdd_level
let started = (rises ge 10) * (swing gt 0.9)
print started rises swing

if started
  meas tran t_rise4 when v(clk_raw)=$&half rise=4
  meas tran t_rise9 when v(clk_raw)=$&half rise=9
  meas tran t_fall4 when v(clk_raw)=$&half fall=1 td=$&t_rise4
  meas tran idd avg i(vsupply) from=$&t_rise4 to=$&t_rise9
  meas tran v_d avg v(xosc.vd) from=$&t_rise4 to=$&t_rise9
  meas tran v_r avg v(xosc.rtop) from=$&t_rise4 to=$&t_rise9
  let period = (t_rise9 - t_rise4) / 5
  let freq_mhz = 1e-6 / period
  let duty_pct = 100 * (t_fall4 - t_rise4) / period
  let idd_ua = -1e6 * idd
  print freq_mhz duty_pct idd_ua v_d v_r

  * saturation margins, the smallest over the running cycles
  * the comparator fires a few mV early by design, so its pair and tail are read with ramp a at 95% of vd
  let src_sat = abs(@m.xosc.xramp.xsrc_a1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xosc.xramp.xsrc_a1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail_sat = abs(@m.xosc.xcomp_a.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xosc.xcomp_a.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair_sat = abs(@m.xosc.xcomp_a.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xosc.xcomp_a.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m1_sat = abs(@m.xosc.xref.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xosc.xref.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m2_sat = abs(@m.xosc.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xosc.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let p1_sat = abs(@m.xosc.xref.xp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xosc.xref.xp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let cas_sat = abs(@m.xosc.xramp.xcas_a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xosc.xramp.xcas_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let bias_sat = abs(@m.xosc.xref.xbs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xosc.xref.xbs.msky130_fd_pr__nfet_01v8[vdsat])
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
end
.endc
.end
