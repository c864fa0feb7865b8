* nodeset.spice   initial guesses for the anode_preamp operating point
* ==============================================================================
* These guesses, given to every simulation of the cell instance x1, start
* Newton near the real operating point. They fix no voltage.
.nodeset v(x1.nrs)=0.09 v(x1.x)=1.05 v(x1.d1)=1.1 v(in)=0.45

* The res_xhigh_po model of the bias filters (RN, RL, RB) admits solutions
* with VBNF or VBL at kilovolts, which gmin stepping reached at one code in two
* of 80 mismatch samples and in the eight-block position bench. The filtered
* nodes get their guesses too.
.nodeset v(x1.vbnf)=0.72 v(x1.vbl)=0.68 v(x1.vbb)=0.82
