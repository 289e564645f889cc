* divider with a resistor line that has no value
v1 a 0 1
r1 a b 1k
r2 b 0 1k
r3 b 0
.control
set wr_singlescale
set wr_vecnames
op
wrdata out.txt v(a) v(b)
quit
.endc
.end
