* ==============================================================================
* op_nets_cell.spice   a small cell for the bench generator's list of nets
* ==============================================================================
* Written for tests/benches.test. The cell anode_preamp has the ports IN, OUT,
* VDD and VSS; its inner nets in order of first appearance are a, b, tap, mid
* and late, the last on a continuation line. Cell other has a net of its own.
.subckt other P Q
R1 P own 1k
R2 own Q 1k
.ends

.subckt anode_preamp IN OUT VDD VSS
M1 a IN VSS VSS nfet w=1 l=1
XR1 b
+ a VSS resistor_card w=1 l=2
C1 b 0 1p
XM2 tap mid VDD VDD pfet_card nf=2
Vsense OUT
+ late 0
I1 VDD tap 1u
.ends
