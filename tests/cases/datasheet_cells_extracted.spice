* The cells of bench clock
* hko_core, extracted by the project
* hko_core
.subckt hko_core vdd vss
.ends hko_core
