hokwakeosc sleep current in power-down

.include ../cells/hokwakeosc.spice
.option gmin=1e-15
.param t_stop=2u

* the core with an ammeter in each cell's supply
.subckt core_metered vdd vss t0 t1 t2 t3 t4
vm_ref vdd vdd_ref 0
vm_rtim vdd vdd_rtim 0
vm_ramp vdd vdd_ramp 0
vm_comp_a vdd vdd_comp_a 0
vm_comp_b vdd vdd_comp_b 0
vm_latch vdd vdd_latch 0
xref vdd_ref vss vss enb vbp vbp vcas vd rtop hko_ref
xrtim vdd_rtim vss rtop t0 t1 t2 t3 t4 hko_rtim
xramp vdd_ramp vss enb vbp vcas rst_a rst_b ramp_a ramp_b hko_ramp
xcomp_a vdd_comp_a vss enb vbp ramp_a vd set_a hko_comp
xcomp_b vdd_comp_b vss enb vbp ramp_b vd set_b hko_comp
xlatch vdd_latch vss vss enb set_a set_b rst_a rst_b clk_raw hko_latch
cclk clk_raw vss 20f
.ends core_metered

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

* each cell's share at code 16
vsupply_cells vdd_cells 0 {vdd}
xcells vdd_cells 0 0 0 0 0 vdd_cells core_metered

.tran 10n {t_stop}

.control
run
meas tran idd0 avg i(vsupply0) from=1u to=2u
meas tran idd16 avg i(vsupply16) from=1u to=2u
meas tran idd31 avg i(vsupply31) from=1u to=2u
meas tran cell_ref avg i(v.xcells.vm_ref) from=1u to=2u
meas tran cell_rtim avg i(v.xcells.vm_rtim) from=1u to=2u
meas tran cell_ramp avg i(v.xcells.vm_ramp) from=1u to=2u
meas tran cell_comp_a avg i(v.xcells.vm_comp_a) from=1u to=2u
meas tran cell_comp_b avg i(v.xcells.vm_comp_b) from=1u to=2u
meas tran cell_latch avg i(v.xcells.vm_latch) from=1u to=2u
let idd0_na = -1e9 * idd0
let idd16_na = -1e9 * idd16
let idd31_na = -1e9 * idd31
let idd_na = max(idd0_na, max(idd16_na, idd31_na))
let ref_na = 1e9 * cell_ref
let rtim_na = 1e9 * cell_rtim
let ramp_na = 1e9 * cell_ramp
let comp_a_na = 1e9 * cell_comp_a
let comp_b_na = 1e9 * cell_comp_b
let latch_na = 1e9 * cell_latch
print idd_na idd0_na idd16_na idd31_na ref_na rtim_na ramp_na comp_a_na comp_b_na latch_na
.endc
.end
