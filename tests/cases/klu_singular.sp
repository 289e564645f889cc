* two voltage sources in parallel under KLU
* The KLU factor prints its singular-matrix line only with ngdebug set.
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.option klu
.control
set ngdebug
set wr_vecnames
op
wrdata out.txt v(a)
quit
.endc
.end
