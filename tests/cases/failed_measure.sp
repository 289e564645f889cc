* rc step with one measure that cannot trigger
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 10p 20n
.meas tran rise_time trig v(b) val=0.1 rise=1 targ v(b) val=0.9 rise=1
.meas tran never trig v(b) val=2 rise=1 targ v(b) val=0.9 rise=1
.end
