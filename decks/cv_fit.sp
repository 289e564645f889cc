* laveff gate capacitance of a card {{name}} {{temp}} C
.temp {{temp}}
{{model}}

* SOURCES
* AC on the gate, and the drain behind a sensor of its own
vg g 0 dc 0 ac 1
vd d 0 dc 0
vs s 0 dc 0

* DEVICE
* pd and ps at W, as the card wrappers raise them, because BSIM3 warns on a perimeter under W
m0 d g s 0 {{name}} w={{width}} l={{length}} ad=0 as=0 pd={{width}} ps={{width}}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt={{numdgt}}
foreach vds {{vds}}
  alter vd dc = $vds
  foreach vgs {{vgs}}
    alter vg dc = $vgs
    ac lin 1 {{frequency}} {{frequency}}
* i(vg) flows from the gate node into the source, so the gate draws -i(vg)
    let cgg = -imag(i(vg)) / (2 * pi * {{frequency}})
    let cgd = imag(i(vd)) / (2 * pi * {{frequency}})
    wrdata cv.txt cgg cgd
  end
end

* options in effect, read back by the runner
option
echo numdgt = $numdgt
quit
.endc
.end
