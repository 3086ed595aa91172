* The cells of bench clock
.subckt hko_core vdd vss
.ends hko_core
