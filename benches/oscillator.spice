* supply, trim codes and the top with its clock load
* code and code_lf are parameters of the including deck, which drives core_en and core_lf
vsupply vdd 0 {vdd}
vt0 t0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * floor(code / 16)}
vtl0 t_lf0 0 {vdd * (floor(code_lf / 1) - 2 * floor(code_lf / 2))}
vtl1 t_lf1 0 {vdd * (floor(code_lf / 2) - 2 * floor(code_lf / 4))}
vtl2 t_lf2 0 {vdd * (floor(code_lf / 4) - 2 * floor(code_lf / 8))}
vtl3 t_lf3 0 {vdd * (floor(code_lf / 8) - 2 * floor(code_lf / 16))}
vtl4 t_lf4 0 {vdd * floor(code_lf / 16)}
xosc vdd 0 core_en core_lf t0 t1 t2 t3 t4 t_lf0 t_lf1 t_lf2 t_lf3 t_lf4 clk_raw hokwakeosc
cclk clk_raw 0 20f

* no initial condition on vd: the power-down clamp holds it at 0 V until en rises, and the kick
* then carries it past 0.1 V at once, where ngspice 45 steps the pw2nd sidewall charge and a
* slow crossing stalls with "timestep too small"
