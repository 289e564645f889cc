* laveff operating point {{device}} {{temp}} C
{{models}}

* The default gmin across each junction would add 1.8 pA at 1.8 V and hide
* the cold Ioff, so it is set three decades lower.
.option gmin=1e-15

* SOURCES
vg g 0 {{vgs}}
vd d 0 {{vds}}
vb b 0 {{vbs}}

* DEVICES
{{instances}}

.control
set wr_vecnames
option numdgt=10
op
wrdata op.txt {{probes}}
quit
.endc
.end
