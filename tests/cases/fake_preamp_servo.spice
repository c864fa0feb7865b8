* ==============================================================================
* fake_preamp_servo.spice   anode_preamp with known regulation and servo loops
* ==============================================================================
* The regulation loop is that of fake_preamp_loop.spice. The servo loop is
* XDA's transconductance fake_sgm into 100 kohm, so its DC gain is
* fake_sgm 100 kohm, the pole of that load at fake_sp1 and, behind a unity
* buffer, the pole of 1 kohm with the gate capacitance of XDA at fake_sp2.
* The servo shares no net with the regulation loop, and D1 rests at 0 V.
.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS
XM1      VDD   GM1   IN    VSS  sky130_fd_pr__nfet_05v0_nvt L=0.9 W=20 nf=4
Rleak    IN    VSS   1e6 noisy=0

* booster: gain and first pole
Berror   error VSS   V = fake_a0*(0.3 - V(IN,VSS))
Rpole    error pole  1000 noisy=0
Cpole    pole  VSS   {1/(2*3.14159265358979*1000*fake_p1)}

* resonant term from a series RLC band-pass filter
Ebump    drive VSS   pole VSS 1
Lbump    drive mid   {fake_q*1000/(2*3.14159265358979*fake_f0)}
Cbump    mid   tap   {1/(2*3.14159265358979*fake_f0*fake_q*1000)}
Rbump    tap   VSS   1000 noisy=0
Bshape   shape VSS   V = V(pole) + fake_k*V(tap)

* delay: a matched 50 ohm line, gain 2 ahead of its divider
Elaunch  launch VSS  shape VSS 2
Rsource  launch near 50 noisy=0
Tdelay   near  VSS   far VSS Z0=50 TD={fake_delay}
Rend     far   VSS   50 noisy=0

* driver of the gate of M1, offset so that IN settles at 0.3 V
Bdrive   gatedrive VSS V = V(far) + 0.3
Rdrive   gatedrive GM1 {fake_ro} noisy=0

* servo: sensing device and first pole
XDA      DL    D1    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1
RDL      VSS   DL    100e3 noisy=0
CDL      DL    VSS   {1/(2*3.14159265358979*100e3*fake_sp1)}

* servo: second pole on the gate of XDA
EDB      DB    VSS   DL    VSS  1
RD1      DB    D1    1000 noisy=0

Rout     OUT   VSS   1e6 noisy=0
Rsupply  VDD   VSS   1e4 noisy=0
.ends

* stand-in for the kit device: gate capacitance, a fixed transconductance and a
* square-law channel of fake_beta, whose gm follows the DC current
.subckt sky130_fd_pr__nfet_05v0_nvt d g s b L=1 W=1 nf=1
Cgate    g     b     {fake_cg*W/20}
Gchannel d     s     g s {fake_gm*W/20}
Bsquare  d     s     I = {fake_beta*W/20}*max(V(g,s), 0)^2
.ends

* stand-in for the servo's device: the gate capacitance that makes the second
* pole and a fixed transconductance
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=1 W=1 nf=1
Cgate    g     b     {1/(2*3.14159265358979*1000*fake_sp2)}
Gchannel d     s     g s {fake_sgm}
.ends
