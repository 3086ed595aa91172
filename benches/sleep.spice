hokwakeosc sleep current in power-down

.include ../cells/hokwakeosc.spice
.option gmin=1e-15
.param t_stop=2u

* core_en held low through the driver's resistance
ven en 0 0
ren en core_en 1k

* the top at codes 0, 16 and 31 of both buses, in either range
vsupply0 vdd0 0 {vdd}
xcore0 vdd0 0 core_en 0 0 0 0 0 0 0 0 0 0 0 clk0 hokwakeosc
vsupply16 vdd16 0 {vdd}
xcore16 vdd16 0 core_en 0 0 0 0 0 vdd16 0 0 0 0 vdd16 clk16 hokwakeosc
vsupply31 vdd31 0 {vdd}
xcore31 vdd31 0 core_en 0 vdd31 vdd31 vdd31 vdd31 vdd31 vdd31 vdd31 vdd31 vdd31 vdd31 clk31 hokwakeosc
vsupply_lf0 vdd_lf0 0 {vdd}
xcore_lf0 vdd_lf0 0 core_en vdd_lf0 0 0 0 0 0 0 0 0 0 0 clk_lf0 hokwakeosc
vsupply_lf16 vdd_lf16 0 {vdd}
xcore_lf16 vdd_lf16 0 core_en vdd_lf16 0 0 0 0 vdd_lf16 0 0 0 0 vdd_lf16 clk_lf16 hokwakeosc
vsupply_lf31 vdd_lf31 0 {vdd}
xcore_lf31 vdd_lf31 0 core_en vdd_lf31 vdd_lf31 vdd_lf31 vdd_lf31 vdd_lf31 vdd_lf31 vdd_lf31 vdd_lf31 vdd_lf31 vdd_lf31 vdd_lf31 clk_lf31 hokwakeosc
cclk0 clk0 0 20f
cclk16 clk16 0 20f
cclk31 clk31 0 20f
cclk_lf0 clk_lf0 0 20f
cclk_lf16 clk_lf16 0 20f
cclk_lf31 clk_lf31 0 20f

.tran 10n {t_stop}

.control
* one thread, since the default threads take twice the cpu time for no speed
set num_threads=1
run
meas tran idd0 avg i(vsupply0) from=1u to=2u
meas tran idd16 avg i(vsupply16) from=1u to=2u
meas tran idd31 avg i(vsupply31) from=1u to=2u
meas tran idd_lf0 avg i(vsupply_lf0) from=1u to=2u
meas tran idd_lf16 avg i(vsupply_lf16) from=1u to=2u
meas tran idd_lf31 avg i(vsupply_lf31) from=1u to=2u
let idd0_na = -1e9 * idd0
let idd16_na = -1e9 * idd16
let idd31_na = -1e9 * idd31
let idd_lf0_na = -1e9 * idd_lf0
let idd_lf16_na = -1e9 * idd_lf16
let idd_lf31_na = -1e9 * idd_lf31
let idd_hf_na = max(idd0_na, max(idd16_na, idd31_na))
let idd_lf_na = max(idd_lf0_na, max(idd_lf16_na, idd_lf31_na))
let idd_na = max(idd_hf_na, idd_lf_na)
print idd_na idd0_na idd16_na idd31_na idd_lf0_na idd_lf16_na idd_lf31_na
.endc
.end
