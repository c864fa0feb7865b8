* ==============================================================================
* position_fake.spice   behavioural anode_preamp for the position bench tests
* ==============================================================================
* Every fake_* value is a global .param that the test writes.
.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS

* input held at fake_vin, anode current sensed
Vsense  IN    hold  0
Vhold   hold  VSS   {fake_vin}

* code from the pins, threshold at half the supply
Bcode   code  VSS   V = (V(G0,VSS) > V(VDD,VSS)/2) + 2*(V(G1,VSS) > V(VDD,VSS)/2)
+                     + 4*(V(G2,VSS) > V(VDD,VSS)/2) + 8*(V(G3,VSS) > V(VDD,VSS)/2)

* G(code) times the anode current and fake_gain, sourced out of OUT, with
* its quiescent part and a shunt to VSS
Bout    VSS   OUT   I = -{fake_gain}*(8 + V(code))/16*I(Vsense)
Iquiet  VSS   OUT   dc {fake_iq}
Rout    OUT   VSS   {fake_rout}

* supply load
Rsupply VDD   VSS   10k
.ends
