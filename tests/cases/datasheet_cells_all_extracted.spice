* The cells of bench clock
* hko_core, extracted by the project
* hko_core
.subckt hko_core vdd vss
.ends hko_core

* hko_rtim, extracted by Magic
.subckt hko_rtim vdd vss
.ends hko_rtim

* hko_latch, extracted by Magic
.subckt hko_latch vdd vss
.ends hko_latch
