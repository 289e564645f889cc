* laveff {{title}} {{cell}} {{temp}} C
{{models}}
.include {{netlist}}

* SUPPLY
vdd vdd 0 {{vdd}}

* RAMPS
* one straight ramp a slew, rising at {{rise_start}} s and falling at {{fall_start}} s
{{ramps}}

* POINTS
* one cell a point, its pin on the ramp of its slew, a capacitor on its output
{{points}}

.control
option numdgt={{numdgt}}
option trtol={{trtol}} chgtol={{chgtol}}
save {{probes}}
tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
* options in effect, read back by the runner
option
echo numdgt = $numdgt
quit
.endc
.end
