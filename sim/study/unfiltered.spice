* unfiltered.spice   study attempt 2, the block before the bias filters
* ==============================================================================
* Revision-2 block with its bias gate lines unfiltered, booster load 30 IREF.
.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS
* reference (beta multiplier) and start-up
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1
XMP2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XMN2 VBP VBN NRS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4
XRS NRS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3 mult=1
XMSA SU VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMSB SU VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMSC VDD SU VBN VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
* booster, its load and bias, lead compensation
XB X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=600 nf=80
XL X VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=8
XLR VBL VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
XNL VBL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XRZ X XZ VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.5 mult=1
XCZ VSS XZ VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1
* input device and bias sink
XM1 D1 X IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=16
XMB IN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=18 nf=9
* bleed and its bias
XBL D1 VBB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=140 nf=20
XBR VBB VBB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1
XNB VBB VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
* mirror, cascode bias and legs
XMVC VC VC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
XNVC VC VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XPI PI D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=16
XCI D1 VC PI VDD sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=16
XPB PB D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=8
XCB OUT VC PB VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8
XP0 P0 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1
XC0 OUT C0 P0 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
XP1 P1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XC1 OUT C1 P1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2
XP2 P2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4
XC2 OUT C2 P2 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=4
XP3 P3 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=8
XC3 OUT C3 P3 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8
XWU0 C0 G0T VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XWP0 VC G0B C0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XWN0 VC G0T C0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XWU1 C1 G1T VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XWP1 VC G1B C1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XWN1 VC G1T C1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XWU2 C2 G2T VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XWP2 VC G2B C2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XWN2 VC G2T C2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XWU3 C3 G3T VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XWP3 VC G3B C3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XWN3 VC G3T C3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
* cancel sinks from their own reference, 16 units carry the rest current
XKP VK VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
XKR VK VK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8.0 nf=16
XTB OUT VDD KB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XT0 OUT G0T K0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XT1 OUT G1T K1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XT2 OUT G2T K2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XT3 OUT G3T K3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XKB KB VK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.0 nf=8
XK0 K0 VK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1
XK1 K1 VK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.0 nf=2
XK2 K2 VK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2.0 nf=4
XK3 K3 VK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.0 nf=8
* code lines
XIP0 G0B G0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XJP0 G0T G0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XIN0 G0B G0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XJN0 G0T G0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XIP1 G1B G1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XJP1 G1T G1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XIN1 G1B G1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XJN1 G1T G1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XIP2 G2B G2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XJP2 G2T G2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XIN2 G2B G2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XJN2 G2T G2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XIP3 G3B G3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XJP3 G3T G3B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XIN3 G3B G3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XJN3 G3T G3B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
