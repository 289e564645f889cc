* inv_2 ramp into a capacitor at one surface grid point, written out line by line rather than by the surface generator; delay by ngspice's own measure
{{models}}
.include {{netlist}}

vdd vdd 0 1.8

* 20-80% slew 0.282311 ns at 20 and 80% thresholds: 0 to 100% in 0.282311 / 0.6 ns
vin in 0 pwl(0 0 0.1n 0 0.5705183333n 1.8 10.1n 1.8 10.5705183333n 0)

xdut in 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
cload out 0 0.012873p

.tran 1p 20.1n 0 2p
.meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.meas tran rise_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
.end
