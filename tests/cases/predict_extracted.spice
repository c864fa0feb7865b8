* predict_extracted.spice   extracted-style netlist for the wiring test
.subckt pair IN OUT VDD VSS
X0 OUT__a_1t0 IN__label0xt1 VSS__label3xt2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
Rw0 OUT OUT__a_1t0 12.5
Cw0 OUT__a_1t0 VSS 1e-15
Cw1 OUT VSS__label3xt2 2e-15
Cw2 IN__label0xt1 out__a_1t0 0.5e-15
Cw3 OUT OUT__a_1t0 7e-15
.ends
