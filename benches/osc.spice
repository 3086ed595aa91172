hokwakeosc oscillator at the reset code

.include ../cells/hokwakeosc.spice
.include oscillator.spice
.param t_on=1u t_stop=18u code=16 code_lf=16

* enable edge through the driver's resistance
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+2n} {vdd})
ren en_drive core_en 1k
vlf core_lf 0 0

.save v(vdd) v(clk_raw) i(vsupply) v(xosc.vd) v(xosc.rtop)
.tran 2n {t_stop}

.control
* one thread, since the default threads take twice the cpu time for no speed
set num_threads=1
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
end
.endc
.end
