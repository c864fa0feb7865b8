* predict_pair.spice   schematic of the wiring test
.subckt pair IN OUT VDD VSS
XM0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends
