hko_wake cosim range change each way

.include ../../benches/wake_logic.spice
.param vdd=1.8
.param t_reset=0.5u t_lf_stopped=1u t_on=2u t_start=300n t_into_fast=20.2u t_into_slow=40.7u

* supply
vsupply vdd 0 {vdd}

* reset, enable and range
* lf rises while the core is stopped, falls in a low phase of clk_raw and rises again in a high
* phase, so the logic sees one change at a rising edge and one at a falling edge.
vrst_n rst_n_drive 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst_n rst_n_drive rst_n 1k
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd})
ren en_drive en 1k
vlf lf_drive 0 pwl(0 0 {t_lf_stopped} 0 {t_lf_stopped+1n} {vdd} {t_into_fast} {vdd} {t_into_fast+1n} 0
+ {t_into_slow} 0 {t_into_slow+1n} {vdd})
rlf lf_drive lf 1k

* raw clock
* The source stays at 1 MHz whatever core_lf says, which the logic does not depend on.
vclk clk_drive 0 pulse(0 {vdd} {t_on+t_start} 100p 100p {0.5u-100p} 1u)
rclk clk_drive clk_raw 1k
cclk clk_raw 0 5f

xwake vdd 0 rst_n en lf clk_raw core_en core_lf clk_out clock_ok hko_wake_cosim

* loads
ccore_en core_en 0 5f
ccore_lf core_lf 0 5f
cclk_out clk_out 0 5f
cclock_ok clock_ok 0 5f

.tran 1n 52u

* figures
.meas tran stopped_lf find v(core_lf) at={t_on-0.5u}
.meas tran t_clk when v(clk_raw)={vdd/2} rise=1
.meas tran t_ok when v(clock_ok)={vdd/2} rise=1
.meas tran woken_lf find v(core_lf) when v(clock_ok)={vdd/2} rise=1
.meas tran t_lf_fall when v(lf)={vdd/2} fall=1
.meas tran t_core_lf_fall when v(core_lf)={vdd/2} fall=1
.meas tran t_ok_fast_drop when v(clock_ok)={vdd/2} fall=1
.meas tran t_ok_fast when v(clock_ok)={vdd/2} rise=2
.meas tran t_lf_rise when v(lf)={vdd/2} rise=2
.meas tran t_core_lf_rise when v(core_lf)={vdd/2} rise=2
.meas tran t_ok_slow_drop when v(clock_ok)={vdd/2} fall=2
.meas tran t_ok_slow when v(clock_ok)={vdd/2} rise=3
.meas tran wake_edges param='(t_ok - t_clk)*1e6 + 1'
.meas tran into_fast_handoff_us param='(t_core_lf_fall - t_lf_fall)*1e6'
.meas tran into_fast_drop_us param='(t_ok_fast_drop - t_lf_fall)*1e6'
.meas tran into_fast_ok_us param='(t_ok_fast - t_core_lf_fall)*1e6'
.meas tran into_slow_handoff_us param='(t_core_lf_rise - t_lf_rise)*1e6'
.meas tran into_slow_drop_us param='(t_ok_slow_drop - t_lf_rise)*1e6'
.meas tran into_slow_ok_us param='(t_ok_slow - t_core_lf_rise)*1e6'

.control
set num_threads=1
.endc

.end
