hko_wake cosim demo

.include ../../benches/wake_logic.spice
.param vdd=1.8
.param t_reset=2u t_on=5u t_off=20u t_start=300n

* supply
vsupply vdd 0 {vdd}

* reset and enable
vrst_n rst_n_drive 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst_n rst_n_drive rst_n 1k
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd} {t_off} {vdd} {t_off+1n} 0)
ren en_drive en 1k
vlf lf 0 0

* raw clock
* The source runs whether or not core_en is high. The logic is held in reset while core_en is low.
vclk clk_drive 0 pulse(0 {vdd} {t_on+t_start} 100p 100p {0.5u-100p} 1u)
rclk clk_drive clk_raw 1k
cclk clk_raw 0 5f

xwake vdd 0 rst_n en lf clk_raw core_en core_lf clk_out clock_ok hko_wake_cosim

* loads
ccore_en core_en 0 5f
ccore_lf core_lf 0 5f
cclk_out clk_out 0 5f
cclock_ok clock_ok 0 5f

.tran 1n 26u

* figures
.meas tran t_en when v(en)={vdd/2} rise=1
.meas tran t_clk when v(clk_raw)={vdd/2} rise=1
.meas tran t_ok when v(clock_ok)={vdd/2} rise=1
.meas tran t_core_on when v(core_en)={vdd/2} rise=1
.meas tran t_en_off when v(en)={vdd/2} fall=1
.meas tran t_core_off when v(core_en)={vdd/2} fall=1
.meas tran ready_us param='(t_ok - t_en)*1e6'
.meas tran ok_cycles param='(t_ok - t_clk)*1e6'
.meas tran core_on_ns param='(t_core_on - t_en)*1e9'
.meas tran core_off_us param='(t_core_off - t_en_off)*1e6'

.control
set num_threads=1
.endc

.end
