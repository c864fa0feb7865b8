* ==============================================================================
* op_nets_unknown.spice   a cell with a card the bench generator cannot read
* ==============================================================================
* Written for tests/benches.test: a behavioural source, whose nets the list
* of checked nets would miss, must stop the generator.
.subckt anode_preamp IN OUT VDD VSS
R1 IN a 1k
B1 a VSS V = V(IN)
.ends
