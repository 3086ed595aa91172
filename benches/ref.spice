hokwakeosc reference start-up and loop gain

.param t_on=1u t_ramp=1u t_stop=8u

* the core with its loads: timing resistor at code 16, both ramps held in reset
.subckt ref_loaded vdd vss core_en vbp vbpm vd rtop
xcore vdd vss core_en vss enb rtop vdd vdd set_a set_b vd vg vbp vbpm vcas ramp_a ramp_b hko_core
xrtim vdd vss rtop vss vss vss vss vss vdd vss vss vss vss vdd hko_rtim
cset_a set_a vss 20f
cset_b set_b vss 20f
cw_rtop rtop vss 20f
cw_enb enb vss 30f
.ends ref_loaded

* start from an en edge
vsupply_en vdd_en 0 {vdd}
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+2n} {vdd})
ren en_drive en 1k
xedge vdd_en 0 en vbp_en vbp_en vd_en rtop_en ref_loaded

* start from a supply ramp, en tied high
vsupply_ramp vdd_ramp 0 pwl(0 0 {t_on} 0 {t_on+t_ramp} {vdd})
ren_ramp vdd_ramp en_ramp 1k
xramp vdd_ramp 0 en_ramp vbp_ramp vbp_ramp vd_ramp rtop_ramp ref_loaded

* loop broken at the mirror gate for the return ratio
* the mirror gate capacitance moves from vbp to the source side, a few percent of vbp's load
vsupply_loop vdd_loop 0 {vdd}
xloop vdd_loop 0 vdd_loop vbp_loop vbpm_loop vd_loop rtop_loop ref_loaded
lbreak vbp_loop vbpm_loop 1g
cbreak vbpm_loop loop_drive 1
vloop loop_drive 0 dc 0 ac 1
.nodeset v(vbp_loop)={vdd-0.42} v(xloop.vg)=1.15 v(vd_loop)=0.6 v(rtop_loop)=0.65

* the ramp start has no clamp on vd at zero supply, so vd starts above the diode model's 0.1 V
* charge step, where a slow crossing stalls
.ic v(vd_ramp)=0.12

.save i(vsupply_en) v(vd_en) v(rtop_en) v(vd_ramp) v(rtop_ramp) v(vdd_ramp) v(vbp_loop) v(vbpm_loop) v(vd_loop) v(rtop_loop)
.tran 2n {t_stop}

.control
* one thread, since the default threads take twice the cpu time for no speed
set num_threads=1
run

* settled within 1% of the loop copy's operating point
* Each start time is the last sample outside that band, so a reference that never starts
* reads as the whole record rather than settling on its own dead level.
let last = length(time) - 1
let vd_target = v(vd_loop)[last]
let rtop_target = v(rtop_loop)[last]
let out_vd_en = abs(v(vd_en) - vd_target) gt 0.01 * vd_target
let out_rtop_en = abs(v(rtop_en) - rtop_target) gt 0.01 * rtop_target
let out_vd_ramp = abs(v(vd_ramp) - vd_target) gt 0.01 * vd_target
let out_rtop_ramp = abs(v(rtop_ramp) - rtop_target) gt 0.01 * rtop_target
let start_en_us = 1e6 * (max(vecmax(out_vd_en * time), vecmax(out_rtop_en * time)) - 1e-6)
let start_ramp_us = 1e6 * (max(vecmax(out_vd_ramp * time), vecmax(out_rtop_ramp * time)) - 1e-6)
let start_us = max(start_en_us, start_ramp_us)
let settled = (out_vd_en[last] + out_rtop_en[last] + out_vd_ramp[last] + out_rtop_ramp[last]) eq 0

let v_d = v(vd_en)[last]
let v_r = v(rtop_en)[last]
meas tran supply avg i(vsupply_en) from=7e-6 to=8e-6
let supply_ua = -1e6 * supply
print supply_ua
print start_us start_en_us start_ramp_us settled v_d v_r

ac dec 20 1k 1g
let return_ratio = mag(v(vbp_loop) / v(vbpm_loop))
let loop_gain_db = db(vecmax(return_ratio))
let loop_dc_db = db(return_ratio[0])
print loop_gain_db loop_dc_db
.endc
.end
