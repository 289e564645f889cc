* laveff gate capacitance {{device}} {{temp}} C
{{models}}

* SOURCES
* Every gate has a source of its own, so each i(vgN) carries the Cgg of one device.
{{gates}}
vd d 0 0
vb b 0 0

* DEVICES
{{instances}}

.control
set wr_singlescale
set wr_vecnames
option numdgt={{numdgt}}
save {{currents}}
ac lin 1 {{frequency}} {{frequency}}

* CGG
* i(vgN) flows from the gate node into the source, so the gate draws -i(vgN).
{{capacitances}}
wrdata cgg.txt {{names}}

* options in effect, read back by the runner
option
echo numdgt = $numdgt
quit
.endc
.end
