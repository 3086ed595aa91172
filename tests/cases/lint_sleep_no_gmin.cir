sleep current, oscillator off
.option method=gear
v1 vdd 0 1.8
r1 vdd 0 1g
.control
set num_threads=1
op
.endc
.end
