=====================================
anode_preamp: first-cut design notes
=====================================

1 Circuit
=========

The block is a regulated common-gate stage. The anode sinks its current out of IN. M1 (nfet_01v8_lvt) has its
source at IN and copies the anode current into node D1, while MB sinks the quiescent current IQ from IN. A booster
compares IN with VREF and drives the gate of M1, so IN stays within a few millivolts of VREF and the input
impedance is 1/(gm1 (1 + A)).

The booster is a PMOS pair (PA at IN, PR at VREF) with an NMOS mirror load. Its output X drives a PMOS source
follower (SF), which lifts the level by one VSG and drives the gate of M1 (GM1). One gain stage and one
follower keep the booster's own poles high, and the follower's output reaches VDD - 0.25 V at 1.35 V, as the
design review's finding R1 asks. The loop is compensated at X by a series network, MZ (an nfet_01v8 in triode, gate at VDD) and CA (PMOS capacitor
to VDD). CA sets the booster's gain-bandwidth, and MZ gives a zero below the crossover of the loop that the 10 pF
source closes (finding R2). A res_xhigh_po in this place made the operating point at ss_lv_cold fail in gmin
stepping and, in the gain sweep, step to a false solution with X at -1 V, so the resistor is a MOS device.

The input side of the PMOS mirror is a low-voltage cascode. The mirror gates hang on D1, the drain of the input
cascode, and every mirror device sees the same source-drain voltage, which is set by VC. Each output leg has a
cascode whose gate is switched between VC (on) and VDD (off) by a transmission gate and a pull-up. The gate of a
cascode is an AC ground, so the switch resistance adds no pole and no code-dependent delay (finding R9). The
base leg (8 units) is always on, and the binary legs have 1, 2, 4 and 8 units, so the gain follows
G = (8 + code)/16.

Cancellation sinks (nfet_01v8, L = 2 um) copy the bias of MB with the same 8 + 1, 2, 4, 8 unit weights and
remove G times IQ from OUT. Each sink has a series NMOS switch driven by the true code line. Two own inverters
per code bit give the complementary lines G0B..G3B and G0T..G3T.

A beta-multiplier reference (MN1, MN2, MP1, MP2 and RS) with a start-up branch (MSA, MSB, MSC) supplies VBN and
VBP. VREF is 0.2 VDD from the divider RV1 and RV2, filtered by CV. A divider keeps IN between 0.28 and
0.36 V over the corners, where a copy of the reference current into a resistor moved it from 0.22 to 0.39 V.

2 Ports
=======

The ports are listed in the following table.

======  =====  ==============================================================
Port    Dir    Function
======  =====  ==============================================================
IN      in     anode input, held near 0.3 V, sinks the anode current
OUT     out    output current into the network node, 0.25 to 1.0 V
G0..G3  in     gain code, G3 is the MSB, driven to VDD or VSS
VDD     pwr    1.5 V nominal, 1.35 V and 1.65 V extremes
VSS     pwr    ground and substrate
======  =====  ==============================================================

3 Sizing
========

The first cut was sized from ngspice DC and AC probes of the block, at the corner where each row is hardest:
headroom and input impedance at ss_lv_cold, noise at ss_lv_hot and supply current at ff_hv_hot. The sizing tool
of the next step re-sizes it. The devices are listed in the following table, with the designed current at tt
as a multiple of the reference current IREF (about 5 uA at tt).

=========  ===============  =======  =====  ===  ========  ====================================
Device     Type             W (um)   L (um) nf   Current   Role
=========  ===============  =======  =====  ===  ========  ====================================
M1         nfet_01v8_lvt    20       0.35   4    10 IREF   common-gate input device
MB         nfet_01v8        20       2      16   10 IREF   quiescent sink at IN
PA, PR     pfet_01v8_lvt    60       0.7    12   9 IREF    booster pair
MT         pfet_01v8_lvt    36       2      18   18 IREF   pair tail
NR, NX     nfet_01v8_lvt    10       2      2    9 IREF    pair mirror load
SF         pfet_01v8_lvt    10       0.35   2    4 IREF    level-shifting follower
MF         pfet_01v8_lvt    8        2      4    4 IREF    follower current source
MZ         nfet_01v8        0.42     2      1    -         lead zero, triode, gate at VDD
CA         pfet_01v8_lvt    6        3      1    -         booster compensation, about 150 fF
PI, CI     pfet_01v8_lvt    32       0.5/0.35 16 10 IREF   mirror input and its cascode
PB, CB     pfet_01v8_lvt    16       0.5/0.35 8  5 IREF    base leg, 8 units
P0..P3     pfet_01v8_lvt    2..16    0.5    1..8 G IREF    binary legs, 1, 2, 4, 8 units
C0..C3     pfet_01v8_lvt    2..16    0.35   1..8 -         switched leg cascodes
KB, K0..K3 nfet_01v8        10, 1.25..10 2  8, 1..8 -      cancellation sinks, 8 and 1..8 units
MVC, NVC   lvt / nfet_01v8  1, 2     1, 2   1    1 IREF    cascode bias VC
RS         res_xhigh_po     0.35     3      -    IREF      reference resistor, about 17 kohm
RV1, RV2   res_xhigh_po     0.35     42, 10.5 -   -         VREF divider, 0.2 VDD, about 300 kohm
CV         pfet_01v8_lvt    10       10     1    -         VREF filter, about 0.8 pF
=========  ===============  =======  =====  ===  ========  ====================================

4 Headroom at 1.35 V
====================

The node voltages of the extracted block at both 1.35 V corners are listed in the following table, at code 15
with the anode current at rest and at its 20 uA peak. They were printed by
``signoff sim signoff/anode_preamp.toml headroom --corner ss_lv_cold`` (and ``--corner ss_lv_hot``) at commit
eb0a812, which runs ``sim/headroom.spice`` on the RC-extracted layout. VSB of M1 equals V(IN), because its body
is VSS.

======================  ==================  ==================
Quantity (V)            ss_lv_cold          ss_lv_hot
                        0 / 20 uA           0 / 20 uA
======================  ==================  ==================
V(IN), VSB of M1        0.285 / 0.283       0.286 / 0.284
VREF                    0.270               0.270
gate of M1 (GM1)        0.941 / 0.972       0.891 / 0.920
VGS of M1               0.656 / 0.688       0.605 / 0.636
D1                      0.666 / 0.606       0.850 / 0.790
VDS of M1               0.381 / 0.323       0.564 / 0.506
booster output X        0.280 / 0.317       0.407 / 0.444
pair source S           1.049 / 1.049       0.896 / 0.896
VSD of PA               0.769 / 0.731       0.488 / 0.451
VSD of PR               0.381 / 0.380       0.216 / 0.216
VSD of MF (to GM1)      0.409 / 0.378       0.459 / 0.430
VSD of MT (tail)        0.301 / 0.301       0.454 / 0.454
VSD of PI (mirror)      0.260 / 0.224       0.317 / 0.288
VSD of CI (cascode)     0.424 / 0.520       0.183 / 0.272
======================  ==================  ==================

The follower's current source MF keeps 0.38 V at the peak, so the gate of M1 reaches 0.97 V with room to
VDD - 0.25 V. M1 keeps at least 0.32 V between drain and source at the peak. The design review asks for
VDSAT + 0.1 V, and VDSAT of M1 is read from the sizing tool's tables in the next step. The input side of the
mirror is not folded. The booster output X sits at 0.28 V at ss_lv_cold, where the NMOS mirror load NX is close to
the edge of saturation, which lowers the booster's gain at that corner. The input cascode CI keeps only 0.18 V at
ss_lv_hot at rest, because D1 rises as the mirror's VSG falls when hot.

5 Sign-off results of the first cut
===================================

The worst figure of each row over the five corners and the 16 codes is listed in the following table. It comes
from ``signoff run signoff/anode_preamp.toml`` at commit eb0a812, on the RC-extracted layout.

=============  ===============  ========  ==========  ======================
Row            Limit            Worst     Corner      State
=============  ===============  ========  ==========  ======================
zin            <= 50 ohm        175.6     ss_lv_cold  missed (pending)
bw             >= 60 MHz        72.9      ss_lv_cold  met
dnl            +-0.5 LSB        -0.010    ff_hv_hot   met
gain_law       0.8 .. 1.2       1.041     ff_hv_hot   met
gain_error     +-10 %           8.53      ff_hv_hot   met
noise          <= 100 nA        647.2     ss_lv_hot   missed (pending)
idd            <= 300 uA        288.9     ff_hv_hot   met
stability      >= 45 deg        33.3      ss_lv_hot   missed (pending)
startup        >= 1             1         all         met
out_quiescent  +-1 uA           8.58      ff_hv_hot   missed (pending)
peaking        <= 3 dB          4.96      ss_lv_hot   missed (stretch)
area           <= 15000 um2     14716     layout      met (stretch)
=============  ===============  ========  ==========  ======================

The rows mc_yield, mc_stability and pulse_gain and the stretch rows psrr, delay_spread and position have no bench
yet. The input impedance, the noise and the phase margin follow from the booster, whose DC gain is too low for
50 ohm and whose PMOS pair carries two noisy devices, and from the routing capacitance at the booster output in the
first layout. The sizing study of the next step re-sizes the booster with the tool's tables.

The wiring of the first layout also raises the input impedance. The tt zin deck that sign-off writes for the
extracted netlist gives 123 to 136 ohm over the codes. With the resistors of the VDD wiring set to 10 mohm in a
copy of that deck's netlist it gives 102 ohm at every code, and with those of any other net shorted it changes by
less than 1.5 ohm. The output legs' signal current flows in the shared VDD wiring and feeds back into the loop, and
the effect grows with the code. Separate VDD feeds for the booster, the follower and the mirror legs are the
fix to try in the next layout. These runs were made outside CI on the sign-off run of commit 368e0ba with ``wnflag=1``, with shorted
copies of ``build/signoff/anode_preamp/spec/zin/tt/cells.spice``.
