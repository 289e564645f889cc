* mux2i_1 S to Y, A0 = 1 and A1 = 0 (positive unate), chain at h = 1, written out line by line rather than by the chain generator
{{models}}
.include {{netlist}}

vdd vdd 0 1.8
vin in 0 pwl(0 0 0.1n 0 0.15n 1.8 5.1n 1.8 5.15n 0)

* ports A0 A1 S VGND VNB VPB VPWR Y
xs1 vdd 0 in 0 0 vdd vdd n1 sky130_fd_sc_hd__mux2i_1
xs2 vdd 0 n1 0 0 vdd vdd n2 sky130_fd_sc_hd__mux2i_1
xdut vdd 0 n2 0 0 vdd vdd n3 sky130_fd_sc_hd__mux2i_1
xl1 vdd 0 n3 0 0 vdd vdd o3 sky130_fd_sc_hd__mux2i_1
xm1 vdd 0 o3 0 0 vdd vdd p3 sky130_fd_sc_hd__mux2i_1

.tran 1p 10.1n 0 2p
.meas tran rise_delay trig v(n2) val=0.9 rise=1 targ v(n3) val=0.9 rise=1
.meas tran fall_delay trig v(n2) val=0.9 fall=1 targ v(n3) val=0.9 fall=1
.end
