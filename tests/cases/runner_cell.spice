* ==============================================================================
* runner_cell.spice   empty cell for the stand-in decks
* ==============================================================================
.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS
R1 IN VSS 1meg
.ends
