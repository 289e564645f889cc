* laveff evaluator check {{polarity}}mos cards at {{temp}} C
.temp {{temp}}
.option gmin={{gmin}}

{{cards}}

* SOURCES
vg g 0 0
vd d 0 0
vb b 0 0

* DEVICES
* Junction areas are zero and js = jsw = 0, so @m[id] is the channel current alone. The
* perimeters equal W because BSIM3 warns on a perimeter below W.
{{instances}}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt={{numdgt}}
save v(g) v(d) v(b) {{probes}}
foreach vbs {{vbs}}
  alter vb dc = $vbs
  dc vg {{vgs}} vd {{vds}}
  wrdata check.txt v(g) v(d) v(b) {{probes}}
end

* OPTIONS IN EFFECT
option
echo numdgt = $numdgt
quit
.endc
.end
