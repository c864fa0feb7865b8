* ==============================================================================
* op_nets_open.spice   a cell without its .ends
* ==============================================================================
* Written for tests/benches.test.
.subckt anode_preamp IN OUT VDD VSS
R1 IN a 1k
