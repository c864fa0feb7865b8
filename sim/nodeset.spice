* nodeset.spice   initial guesses for the anode_preamp operating point
* ==============================================================================
* These guesses, given to every simulation of the cell instance x1, start
* Newton near the real operating point. They fix no voltage.
.nodeset v(x1.nrs)=0.09 v(x1.x)=1.05 v(x1.d1)=1.1 v(in)=0.45
