* headroom_deck.spice   instance of the test cell, as in sim/headroom.spice
* ==============================================================================
vdd vdd 0 1.35
x1  in out vdd 0 anode_preamp
.end
