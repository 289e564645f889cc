* current forced into a reverse diode with no gmin, so no operating point exists
i1 a 0 1
d1 a 0 dleak
.model dleak d is=1e-30
.option gmin=0
.control
set wr_vecnames
op
wrdata out.txt v(a)
quit
.endc
.end
