.subckt hko_wake_cosim vdd vss rst_n en lf clk_raw core_en core_lf clk_out clock_ok

* inputs
* clk_raw gets a single threshold. Verilog takes 0 to x and x to 1 as two rising edges, so a
* timestep landing inside the window would clock the logic twice.
ainputs [%vd(rst_n vss) %vd(en vss) %vd(lf vss)] [rst_n_d en_d lf_d] wake_in
.model wake_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
aclock [%vd(clk_raw vss)] [clk_raw_d] wake_clock
.model wake_clock adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* logic
* sim_args is opened from the folder ngspice runs in, so run from the project root or from a
* run folder with a build link to the project's build folder. Without the file ngspice hangs.
alogic [rst_n_d en_d lf_d clk_raw_d] [core_en_d core_lf_d clk_out_d clock_ok_d] wake_logic
.model wake_logic d_cosim simulation="ivlng" sim_args=["build/rtl/hko_wake.vvp"] delay=100p

* outputs
* Edges of 300 ps, about the slew of a small standard-cell buffer into these loads. With 100 ps
* edges ngspice stalls where the core_en kick carries vd across the diode model's charge step.
aoutputs [core_en_d core_lf_d clk_out_d clock_ok_d] [%vd(core_en_drive vss) %vd(core_lf_drive vss)
+ %vd(clk_out_drive vss) %vd(clock_ok_drive vss)] wake_out
.model wake_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p t_fall=300p
rcore_en core_en_drive core_en 1k
rcore_lf core_lf_drive core_lf 1k
rclk_out clk_out_drive clk_out 1k
rclock_ok clock_ok_drive clock_ok 1k

.ends hko_wake_cosim
