* laveff operating point {{device}} {{temp}} C
{{models}}

* The default gmin across each junction would add 1.8 pA at 1.8 V and hide
* the cold Ioff, so it is set three decades lower.
.option gmin={{gmin}}

* SOURCES
vg g 0 {{vgs}}
vd d 0 {{vds}}
vb b 0 {{vbs}}

* DEVICES
{{instances}}

.control
set wr_vecnames
option numdgt={{numdgt}}
op
wrdata op.txt {{probes}}
* options in effect, read back by the runner
option
echo numdgt = $numdgt
quit
.endc
.end
