* ==============================================================================
* fake_preamp.spice   behavioural anode_preamp for the bench formula tests
* ==============================================================================
* Every fake_* value is a global .param that the test writes. Only Rnoise is
* noisy, so the noise figures follow from its resistance alone.
.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS

* input: series L and R into a hold voltage that follows the supply, and a
* drop of fake_rslope i abs(i)/2, whose resistance fake_rslope abs(i) grows
* with the DC anode current
Lin     IN    lin   {fake_lin}
Rin     lin   sense {fake_rin} noisy=0
Vsense  sense drop  0
Bdrop   drop  hold  V = 0.5*{fake_rslope}*I(Vsense)*abs(I(Vsense))
Bhold   hold  VSS   V = {fake_vin/vdd}*V(VDD,VSS)
Rnoise  IN    VSS   {fake_rnoise}

* code from the pins, threshold at half the supply
Bcode   code  VSS   V = (V(G0,VSS) > V(VDD,VSS)/2) + 2*(V(G1,VSS) > V(VDD,VSS)/2)
+                     + 4*(V(G2,VSS) > V(VDD,VSS)/2) + 8*(V(G3,VSS) > V(VDD,VSS)/2)
Bgain   gain  VSS   V = pwl(V(code), 0,fake_g0, 1,fake_g1, 2,fake_g2, 3,fake_g3, 4,fake_g4,
+                     5,fake_g5, 6,fake_g6, 7,fake_g7, 8,fake_g8, 9,fake_g9, 10,fake_g10,
+                     11,fake_g11, 12,fake_g12, 13,fake_g13, 14,fake_g14, 15,fake_g15)

* anode current as a voltage, 1 V per mA, and one pole
Hsignal signal VSS  Vsense -1000
Rpole   signal pole 1000 noisy=0
Cpole   pole  VSS   {1/(2*3.14159265358979*1000*fake_pole)}

* two resonant terms of height k at f, from series RLC band-pass filters
Ebump1  drive1 VSS  pole VSS 1
Lbump1  drive1 mid1 {fake_q*1000/(2*3.14159265358979*fake_f1)}
Cbump1  mid1  tap1  {1/(2*3.14159265358979*fake_f1*fake_q*1000)}
Rbump1  tap1  VSS   1000 noisy=0
Ebump2  drive2 VSS  pole VSS 1
Lbump2  drive2 mid2 {fake_q*1000/(2*3.14159265358979*fake_f2)}
Cbump2  mid2  tap2  {1/(2*3.14159265358979*fake_f2*fake_q*1000)}
Rbump2  tap2  VSS   1000 noisy=0

* one more pole of fake_lag<code> seconds, on 1 pF, to give each code its own delay
Blag    VSS   lag   I = (V(pole) - V(lag))*1e-12/pwl(V(code), 0,fake_lag0, 1,fake_lag1, 2,fake_lag2,
+                     3,fake_lag3, 4,fake_lag4, 5,fake_lag5, 6,fake_lag6, 7,fake_lag7, 8,fake_lag8,
+                     9,fake_lag9, 10,fake_lag10, 11,fake_lag11, 12,fake_lag12, 13,fake_lag13,
+                     14,fake_lag14, 15,fake_lag15)
Clag    lag   VSS   1p
Bshape  shape VSS   V = V(lag) + fake_k1*V(tap1) + fake_k2*V(tap2)

* output current sourced out of OUT, and its quiescent part
Bout    VSS   OUT   I = V(shape)*V(gain)/1000
Iquiet  VSS   OUT   dc {fake_iq}

* supply load
Rsupply VDD   VSS   {fake_rsupply} noisy=0

* the inner nets of the schematic that every bench checks against the rails:
* VBNF sits at fake_vnet at code fake_netcode, or at every code when
* fake_netall is 1, and at half the supply otherwise. VBLR holds two points
* when fake_bistable is 1: plain Newton from 0 V reaches 5 V, off the upper
* rail, and gmin stepping reaches 0.52 V; else it sits at VSS through 1 kohm.
* No guess of cace/op_guesses.spice names VBLR, so every point after the
* prime starts it from 0 V.
* The square is written as a product: written with ^, gmin stepping under
* ngbehavior=hsa, which the runs set, stayed at 5 V in a run here.
* tests/benches.test adds a 1 kohm resistor to VSS ahead of .ends for every
* other net that benches/op_check.spice checks.
Bvbnf   vbnf  VSS   V = ((fake_netall > 0.5) || (abs(V(code) - fake_netcode) < 0.5)) ? fake_vnet : V(VDD,VSS)/2
Bvblr   vblr  VSS   I = (fake_bistable > 0.5) ? 1e-9*((V(vblr,VSS) - 5) + 5.5*exp(-(V(vblr,VSS) - 0.5)*(V(vblr,VSS) - 0.5)/0.0025)) : V(vblr,VSS)/1000
.ends
