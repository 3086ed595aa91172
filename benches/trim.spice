hokwakeosc trim range, all 32 codes

.include ../cells/hokwakeosc.spice
.include oscillator.spice
.param t_on=0.5u code=0 code_lf=16

ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+2n} {vdd})
ren en_drive core_en 1k
vlf core_lf 0 0

.save v(vdd) v(clk_raw)

.control
* one thread, since the default threads take twice the cpu time for no speed
set num_threads=1
setplot const
let freq_mhz = vector(32)
let code = 0
while code lt 32

  * code bits on the trim sources
  let rest = code
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  op
  let supply = v(vdd)
  let level4 = bit4 * supply
  let level3 = bit3 * supply
  let level2 = bit2 * supply
  let level1 = bit1 * supply
  let level0 = bit0 * supply
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  destroy

  * period from rising edges 3 to 6
  * Each run stops about two periods after the sixth edge expected at tt (code 16 near
  * 1 MHz, 1.95% a step), which keeps the 32 runs inside CI's time. A code that runs
  * much slower loses its edge and voids the run.
  let stop = 0.5e-6 + 6 * 1.1e-6 * 1.0195 ^ (16 - code)
  tran 2n $&stop
  let half = v(vdd)[0] / 2
  meas tran t_rise3 when v(clk_raw)=$&half rise=3
  meas tran t_rise6 when v(clk_raw)=$&half rise=6
  let freq_mhz[code] = 3e-6 / (t_rise6 - t_rise3)
  destroy
  let code = code + 1
end

* ranges and steps against code 16
let up_pct = 100 * (freq_mhz[31] / freq_mhz[16] - 1)
let down_pct = 100 * (1 - freq_mhz[0] / freq_mhz[16])
let steps = 100 * abs(freq_mhz[1,31] / freq_mhz[0,30] - 1)
let step_pct = vecmax(steps)
let freq16_mhz = freq_mhz[16]
print up_pct down_pct step_pct freq16_mhz
print freq_mhz
.endc
.end
