* ==============================================================================
* headroom_bound.spice   the bound devices, each on its own drain
* ==============================================================================
.subckt anode_preamp IN OUT VDD VSS
XM1  DM1  GN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=1
XB   DB   GN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XL   DL   GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 m=1
XBL  DBL  GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 m=1
XPI  DPI  GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XCI  DCI  GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XMB  DMB  GN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
XCB  DCB  GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XC0  DC0  GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XC1  DC1  GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XC2  DC2  GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XC3  DC3  GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XK0  DK0  GN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
XK1  DK1  GN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
XRZ  DM1  DB VSS sky130_fd_pr__res_high_po_0p35 L=2.84 mult=1 m=1
.ends
