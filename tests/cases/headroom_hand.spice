* ==============================================================================
* headroom_hand.spice   one nfet and one pfet for the headroom hand case
* ==============================================================================
.subckt anode_preamp IN OUT VDD VSS
XN1 DN GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XP1 DP GP SP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 m=1
.ends
