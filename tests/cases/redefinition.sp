* one subcircuit name defined twice, as a kit and a card would
.subckt leg a b
r1 a b 1k
.ends
.subckt leg a b
r1 a b 2k
.ends
x1 a 0 leg
v1 a 0 1
.control
set wr_vecnames
op
wrdata out.txt i(v1)
quit
.endc
.end
