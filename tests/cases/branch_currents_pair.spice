* ==============================================================================
* branch_currents_pair.spice   anode_preamp stand-in with two fed diodes
* ==============================================================================
* Each kit device is diode-connected and fed by an ideal source alone, so by
* KCL its drain current is the source's: 10 uA in the nfet XB, 25 uA in the
* pfet XM1, and the supply gives both, 35 uA. RIN gives IN its DC path.
.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS

* booster stand-in
IB    VDD   NB    dc 10u
XB    NB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1

* M1 stand-in
XM1   NM    NM    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 m=1
IM    NM    VSS   dc 25u

* pins
RIN   IN    VSS   10k
ROUT  OUT   VSS   1meg
.ends
