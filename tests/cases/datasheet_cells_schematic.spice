* The cells of bench osc
* hko_core
.subckt hko_core vdd vss
.ends hko_core
