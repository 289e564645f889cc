* BSIM3 card whose threshold is not a number
v1 d 0 1
v2 g 0 1
m1 d g 0 0 nch w=1u l=0.15u
.model nch nmos level=8 version=3.3.0 vth0=nan
.control
op
print v(d)
quit
.endc
.end
