* laveff ngspice BSIM3 DC rate, {{points}} points
.option gmin=1e-12
{{card}}
vg g 0 0
vd d 0 0
m0 d g 0 0 card w=1u l=0.15u ad=0 as=0 pd=1u ps=1u

.control
set wr_vecnames
save @m0[id]
dc vg {{vgs}} vd {{vds}}
wrdata rate.txt @m0[id]
option
quit
.endc
.end
