* noise_breakdown_pair_swapped.spice   the pair with 1 kohm last and an AC magnitude of 2
* ==============================================================================
* As noise_breakdown_pair.spice with the values exchanged, so the larger
* contributor comes last. The AC magnitude of 2 leaves the input-referred
* figures unchanged.
Vin  IN   SRC  0
Iin  SRC  0    dc 0 ac 2
Ra   IN   0    3k
Rb   IN   0    1k
Vhold IN  0    0
Fcopy 0   OUT  Vhold 1
Vsense OUT 0   0
Hsense NOUT 0  Vsense 1
.noise v(nout) iin dec 50 1k 100meg
.end
