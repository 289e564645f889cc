* inv_2 chain at h = 4, written out line by line rather than by the chain generator; delay by ngspice's own measure
{{models}}
.include {{netlist}}

vdd vdd 0 1.8
vin in 0 pwl(0 0 0.1n 0 0.15n 1.8 2.6n 1.8 2.65n 0)

* first driver, three extra copies with nothing on them
xs1 in 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_2
xs1a n1 0 0 vdd vdd o1a sky130_fd_sc_hd__inv_2
xs1b n1 0 0 vdd vdd o1b sky130_fd_sc_hd__inv_2
xs1c n1 0 0 vdd vdd o1c sky130_fd_sc_hd__inv_2

* second driver, three extra copies, each driving one more
xs2 n1 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_2
xs2a n2 0 0 vdd vdd o2a sky130_fd_sc_hd__inv_2
xs2b n2 0 0 vdd vdd o2b sky130_fd_sc_hd__inv_2
xs2c n2 0 0 vdd vdd o2c sky130_fd_sc_hd__inv_2
xs2d o2a 0 0 vdd vdd p2a sky130_fd_sc_hd__inv_2
xs2e o2b 0 0 vdd vdd p2b sky130_fd_sc_hd__inv_2
xs2f o2c 0 0 vdd vdd p2c sky130_fd_sc_hd__inv_2

* device under test and four loads, each driving one more
xdut n2 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_2
xl1 n3 0 0 vdd vdd o3a sky130_fd_sc_hd__inv_2
xl2 n3 0 0 vdd vdd o3b sky130_fd_sc_hd__inv_2
xl3 n3 0 0 vdd vdd o3c sky130_fd_sc_hd__inv_2
xl4 n3 0 0 vdd vdd o3d sky130_fd_sc_hd__inv_2
xm1 o3a 0 0 vdd vdd p3a sky130_fd_sc_hd__inv_2
xm2 o3b 0 0 vdd vdd p3b sky130_fd_sc_hd__inv_2
xm3 o3c 0 0 vdd vdd p3c sky130_fd_sc_hd__inv_2
xm4 o3d 0 0 vdd vdd p3d sky130_fd_sc_hd__inv_2

.tran 1p 5.1n 0 2p
.meas tran fall_delay trig v(n2) val=0.9 rise=1 targ v(n3) val=0.9 fall=1
.meas tran rise_delay trig v(n2) val=0.9 fall=1 targ v(n3) val=0.9 rise=1
.end
