rc step, 10 to 90 percent rise time
v1 in 0 pulse(0 1 1u 1p 1p 20u 40u)
r1 in out 1k
c1 out 0 1n
.meas tran t_rise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.control
set num_threads=1
tran 10n 10u
wrdata rc_rise.dat v(in) v(out)
.endc
.end
