* prints a vector that does not exist
v1 a 0 1
r1 a 0 1k
.control
op
print v(nowhere)
wrdata out.txt v(a)
quit
.endc
.end
