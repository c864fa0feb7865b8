* ==============================================================================
* headroom_grid.spice   devices on and just off the table grid
* ==============================================================================
.subckt anode_preamp IN OUT VDD VSS
XN1   DN GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XLOW  LO GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XEDGE HI GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XLONG DN GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=4.01 W=5 nf=1 m=1
XFOUR DN GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=5 nf=1 m=1
XREV  SN GN DN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XPF   DP GP SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XHV   DP GP SP VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XR    DN SN VSS sky130_fd_pr__res_xhigh_po_0p35 L=3 mult=1 m=1
.ends
