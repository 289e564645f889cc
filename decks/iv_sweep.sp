* laveff {{title}} {{device}} {{temp}} C
{{models}}

* The default gmin across each junction would add 1.8 pA at 1.8 V and hide
* the cold Ioff, so it is set three decades lower.
.option gmin={{gmin}}

* SOURCES
vg g 0 0
vd d 0 0
vb b 0 0

* DEVICES
{{instances}}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt={{numdgt}}
save v(g) v(d) v(b) {{probes}}

{{grids}}
* options in effect, read back by the runner
option
echo numdgt = $numdgt
quit
.endc
.end
