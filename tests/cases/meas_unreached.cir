rc step with a threshold it never reaches
v1 in 0 pulse(0 1 1u 1p 1p 20u 40u)
r1 in out 1k
c1 out 0 1n
.meas tran t_half when v(out)=0.5 rise=1
.meas tran t_high when v(out)=2 rise=1
.control
set num_threads=1
tran 10n 10u
.endc
.end
