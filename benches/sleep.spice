hokwakeosc sleep current in power-down

.include ../cells/hokwakeosc.spice
.option gmin=1e-15
.param t_stop=2u

* core_en held low through the driver's resistance
ven en 0 0
ren en core_en 1k

* the top at codes 0, 16 and 31
vsupply0 vdd0 0 {vdd}
xcore0 vdd0 0 core_en 0 0 0 0 0 clk0 hokwakeosc
vsupply16 vdd16 0 {vdd}
xcore16 vdd16 0 core_en 0 0 0 0 vdd16 clk16 hokwakeosc
vsupply31 vdd31 0 {vdd}
xcore31 vdd31 0 core_en vdd31 vdd31 vdd31 vdd31 vdd31 clk31 hokwakeosc
cclk0 clk0 0 20f
cclk16 clk16 0 20f
cclk31 clk31 0 20f

.tran 10n {t_stop}

.control
run
meas tran idd0 avg i(vsupply0) from=1u to=2u
meas tran idd16 avg i(vsupply16) from=1u to=2u
meas tran idd31 avg i(vsupply31) from=1u to=2u
let idd0_na = -1e9 * idd0
let idd16_na = -1e9 * idd16
let idd31_na = -1e9 * idd31
let idd_na = max(idd0_na, max(idd16_na, idd31_na))
print idd_na idd0_na idd16_na idd31_na
.endc
.end
