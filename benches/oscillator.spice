* supply, trim code and the top with its clock load
* code is a parameter of the including deck
vsupply vdd 0 {vdd}
vt0 t0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * floor(code / 16)}
xosc vdd 0 core_en t0 t1 t2 t3 t4 clk_raw hokwakeosc
cclk clk_raw 0 20f
