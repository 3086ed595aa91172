hokwakeosc oscillator at the reset code

.include ../cells/hokwakeosc.spice
.param t_on=1u t_stop=14u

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

.save v(vdd) v(clk_raw) i(vsupply) v(xosc.vd) v(xosc.rtop) v(xosc.vbp)
.tran 2n {t_stop}

.control
run
let vdd_level = v(vdd)[0]
let half = vdd_level / 2
meas tran t_rise4 when v(clk_raw)=$&half rise=4
meas tran t_rise9 when v(clk_raw)=$&half rise=9
meas tran t_fall4 when v(clk_raw)=$&half fall=1 td=$&t_rise4
meas tran clk_span pp v(clk_raw) from=$&t_rise4 to=$&t_rise9
meas tran idd avg i(vsupply) from=$&t_rise4 to=$&t_rise9
meas tran v_d avg v(xosc.vd) from=$&t_rise4 to=$&t_rise9
meas tran v_r avg v(xosc.rtop) from=$&t_rise4 to=$&t_rise9
let period = (t_rise9 - t_rise4) / 5
let freq_mhz = 1e-6 / period
let duty_pct = 100 * (t_fall4 - t_rise4) / period
let idd_ua = -1e6 * idd
let swing = clk_span / vdd_level
let started = swing gt 0.9
print freq_mhz duty_pct idd_ua started swing v_d v_r
.endc
.end
