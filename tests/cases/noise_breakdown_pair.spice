* noise_breakdown_pair.spice   two resistors at a unity current follower, 1 kohm first
* ==============================================================================
* The zero-volt source holds IN at ground, so every noise current of the
* resistors flows into it, and the follower copies it to OUT with a gain of 1.
Vin  IN   SRC  0
Iin  SRC  0    dc 0 ac 1
Ra   IN   0    1k
Rb   IN   0    3k
Vhold IN  0    0
Fcopy 0   OUT  Vhold 1
Vsense OUT 0   0
Hsense NOUT 0  Vsense 1
.noise v(nout) iin dec 50 1k 100meg
.end
