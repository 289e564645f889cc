* laveff pin capacitance {{cell}} {{arc}} {{state}} {{temp}} C
{{models}}
.include {{netlist}}

* SUPPLY AND RAMPS
vdd vdd 0 {{vdd}}
vin in 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)

* FULL SWING
* the pin is driven straight from a ramp source; the charge that the source gives over each
* whole edge, over the swing, is the pin capacitance
vpin pin 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
{{pin_copy}}

* EFFECTIVE, IN A CHAIN AT h = {{h}}
{{chain}}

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
