* laveff timed path {{path}}, {{edge}} input at the first stage, {{temp}} C
{{models}}
{{netlists}}

* SUPPLY AND RAMP
* the first edge sets the stages' internal nodes; the path is timed on the second
vdd vdd 0 {{vdd}}
vin in 0 pwl({{ramp}})

* STAGES
{{stages}}

.control
set wr_singlescale
set wr_vecnames
option numdgt={{numdgt}}
option trtol={{trtol}} chgtol={{chgtol}}
save {{probes}}
tran {{step}} {{stop}} 0 {{max_step}}
wrdata waves.txt {{probes}}
* options in effect, read back by the runner
option
echo numdgt = $numdgt
quit
.endc
.end
