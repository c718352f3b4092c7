* RC step whose output never reaches 2 V, measured in a control block as the characterisation deck measures
* No kit models: a 1 V step through 1 kOhm into 1 pF. The measure t_never fails and the run must fail.
v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 5n
meas tran t_half trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
meas tran t_never trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1
quit
.endc
.end
