* nmos instance whose model is never defined
v1 d 0 1
v2 g 0 1
m1 d g 0 0 nomodel w=1u l=0.15u
.control
op
print v(d)
quit
.endc
.end
