sleep current, oscillator off
.OPTIONS method=gear GMIN=1e-15 reltol=1e-4
v1 vdd 0 1.8
r1 vdd 0 1g
.control
set num_threads=1
op
.endc
.end
