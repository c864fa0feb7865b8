* headroom.spice   node voltages at rest and at the 20 uA anode peak
* ==============================================================================
* The operating points are written as ASCII raw files into the run folder,
* and sim/headroom.tcl (the bench's post script) reads them against the gm/ID
* tables.
.option wnflag=1 sparse
* Both points go straight to dynamic gmin stepping: from the fixed guesses of
* sim/nodeset.spice the plain Newton run failed at every corner in the CI run
* at 2cb2f6c, and a failed run can carry a net to some 1e154 V, where the
* square in the res_xhigh_po model overflows into an ngspice error that voids
* the run. On KLU, gmin stepping reached the same overflow in the ac deck at
* tt in the CI run at 33bc0bb, so both points are solved on the sparse solver.
.option noopiter
.param ia = 0
.param vout_cm = 0.35

vdd   vdd 0 {vdd}
vg0   g0  0 {vdd}
vg1   g1  0 {vdd}
vg2   g2  0 {vdd}
vg3   g3  0 {vdd}
x1  in out g0 g1 g2 g3 vdd 0 anode_preamp
ianode in 0 dc {ia}
vsense out vcm 0
vcm   vcm 0 {vout_cm}

.control
set num_threads=1
set filetype=ascii

* rest
alterparam ia = 0
reset
op
write headroom_rest.raw

* 20 uA anode peak, sunk out of IN
alterparam ia = 20e-6
reset
op
write headroom_peak.raw
.endc
.end
