* divider whose gmin option is misspelled
.temp -40
.option gmni=1e-13 reltol=1e-4
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc v1 0 1 0.25
wrdata out.txt v(a) v(b)
option
echo numdgt = $numdgt
quit
.endc
.end
