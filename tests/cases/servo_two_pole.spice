* ==============================================================================
* servo_two_pole.spice   anode_preamp stand-in with a two-pole D1 servo
* ==============================================================================
* XDA is a 1 mS transconductor into RDL, so the loop from its gate to D1 has a
* DC gain of 100, the pole of RDL with CDL at 10 kHz and, behind a unity
* buffer, the pole of RD1 with CD1 at 1 MHz. The nets that sim/nodeset.spice
* names are absent; ngspice 45 ignores those nodesets with a warning.
.subckt servo_device d g s b
Gm    d     s     g     s     1m
.ends

.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS
XDA   DL    D1    VSS   VSS   servo_device

* first pole
RDL   VDD   DL    100k
CDL   DL    VSS   159.155p

* second pole
EDB   DB    VSS   DL    VSS   1
RD1   DB    D1    1k
CD1   D1    VSS   159.155p

* pins
RIN   IN    VSS   1k
ROUT  OUT   VSS   1meg
.ends
