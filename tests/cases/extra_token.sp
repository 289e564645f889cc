* resistor line with an extra value, which ngspice 45 takes without a word (r2 becomes 2k)
v1 a 0 1
r1 a b 1k
r2 b 0 1k 2k
.control
set wr_singlescale
set wr_vecnames
dc v1 0 1 0.25
wrdata out.txt v(a) v(b)
quit
.endc
.end
