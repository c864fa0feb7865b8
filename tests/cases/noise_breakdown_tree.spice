* noise_breakdown_tree.spice   a cell with kit devices, a primitive and an own subcircuit
.subckt amp IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XR OUT
+ VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=3 mult=1 m=1
Xinner OUT VSS buf
.ends
.subckt buf A VSS
Mload A A VSS VSS nmodel W=1u L=1u
.ends
x1 IN OUT VDD 0 amp
R9 IN 0 1k
