* binned nmos model with no bin for the instance length, as a card with bins would give
v1 d 0 1
v2 g 0 1
m1 d g 0 0 nch w=1u l=5u
.model nch.1 nmos level=8 version=3.3.0 lmin=0.1u lmax=1u wmin=0.5u wmax=2u
.control
op
print v(d)
quit
.endc
.end
