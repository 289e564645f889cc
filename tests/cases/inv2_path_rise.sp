* test deck written without the path generator: inv_2 path at fanouts 8-1-1-8-1, timed on the rising input of stage 1; delay by ngspice's own measure
{{models}}
.include {{netlist}}

vdd vdd 0 1.8
* the driver's input rises at 0.1 ns to set the nodes, and falls at 2.6 ns for the timed edge
vin in 0 pwl(0 0 0.1n 0 0.15n 1.8 2.6n 1.8 2.65n 0)

* driver
xdrv in 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_2

* stage 1, fanout 8: stage 2 and seven copies of it, each driving one more
xs1 p0 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
xc1a p1 0 0 vdd vdd q1a sky130_fd_sc_hd__inv_2
xc1b p1 0 0 vdd vdd q1b sky130_fd_sc_hd__inv_2
xc1c p1 0 0 vdd vdd q1c sky130_fd_sc_hd__inv_2
xc1d p1 0 0 vdd vdd q1d sky130_fd_sc_hd__inv_2
xc1e p1 0 0 vdd vdd q1e sky130_fd_sc_hd__inv_2
xc1f p1 0 0 vdd vdd q1f sky130_fd_sc_hd__inv_2
xc1g p1 0 0 vdd vdd q1g sky130_fd_sc_hd__inv_2
xd1a q1a 0 0 vdd vdd r1a sky130_fd_sc_hd__inv_2
xd1b q1b 0 0 vdd vdd r1b sky130_fd_sc_hd__inv_2
xd1c q1c 0 0 vdd vdd r1c sky130_fd_sc_hd__inv_2
xd1d q1d 0 0 vdd vdd r1d sky130_fd_sc_hd__inv_2
xd1e q1e 0 0 vdd vdd r1e sky130_fd_sc_hd__inv_2
xd1f q1f 0 0 vdd vdd r1f sky130_fd_sc_hd__inv_2
xd1g q1g 0 0 vdd vdd r1g sky130_fd_sc_hd__inv_2

* stages 2 and 3, fanout 1
xs2 p1 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
xs3 p2 0 0 vdd vdd p3 sky130_fd_sc_hd__inv_2

* stage 4, fanout 8
xs4 p3 0 0 vdd vdd p4 sky130_fd_sc_hd__inv_2
xc4a p4 0 0 vdd vdd q4a sky130_fd_sc_hd__inv_2
xc4b p4 0 0 vdd vdd q4b sky130_fd_sc_hd__inv_2
xc4c p4 0 0 vdd vdd q4c sky130_fd_sc_hd__inv_2
xc4d p4 0 0 vdd vdd q4d sky130_fd_sc_hd__inv_2
xc4e p4 0 0 vdd vdd q4e sky130_fd_sc_hd__inv_2
xc4f p4 0 0 vdd vdd q4f sky130_fd_sc_hd__inv_2
xc4g p4 0 0 vdd vdd q4g sky130_fd_sc_hd__inv_2
xd4a q4a 0 0 vdd vdd r4a sky130_fd_sc_hd__inv_2
xd4b q4b 0 0 vdd vdd r4b sky130_fd_sc_hd__inv_2
xd4c q4c 0 0 vdd vdd r4c sky130_fd_sc_hd__inv_2
xd4d q4d 0 0 vdd vdd r4d sky130_fd_sc_hd__inv_2
xd4e q4e 0 0 vdd vdd r4e sky130_fd_sc_hd__inv_2
xd4f q4f 0 0 vdd vdd r4f sky130_fd_sc_hd__inv_2
xd4g q4g 0 0 vdd vdd r4g sky130_fd_sc_hd__inv_2

* stage 5, fanout 1: one copy of itself, driving one more
xs5 p4 0 0 vdd vdd p5 sky130_fd_sc_hd__inv_2
xc5a p5 0 0 vdd vdd q5a sky130_fd_sc_hd__inv_2
xd5a q5a 0 0 vdd vdd r5a sky130_fd_sc_hd__inv_2

.tran 1p 5.1n 0 2p
.meas tran path_delay trig v(p0) val=0.9 rise=1 targ v(p5) val=0.9 fall=1
.end
