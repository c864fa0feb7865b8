======================================
anode_preamp: design notes, revision 2
======================================

1 Circuit
=========

The block is a regulated common-gate stage. The anode sinks its current out of IN. M1 (nfet_01v8_lvt) has its
source at IN and copies the anode current into node D1, while MB sinks the quiescent current IQ from IN. The
booster XB is one common-source nfet_01v8_lvt with its gate at IN and its drain at X, which is the gate of M1.
IN therefore sits at the booster's VGS, 0.40 to 0.51 V over the corners, and no reference voltage is needed. The
input impedance is 1/(gm1 (1 + A)), with A the booster's gain at X.

The booster's load XL is a pfet_01v8_lvt of L = 1 um at a low gm/ID, mirrored from XLR. The loop is compensated
at X by a series res_high_po (RZ) and an NMOS capacitor (CZ), so X looks resistive above the zero and the loop
that the 10 pF source closes has one dominant pole at IN. X drives only the gate of M1, and XB and XM1 are placed
side by side to keep X short.

D1 holds the input of the PMOS mirror, a low-voltage cascode (PI with its cascode CI, gates on D1) and the bleed
XBL. The bleed carries most of IQ, so the mirror rests at about 5 IREF while M1 carries IQ of 13 IREF. The base leg
(8 units) is always on, and the binary legs have 1, 2, 4 and 8 units, so G = (8 + code)/16. Each leg's cascode
gate is switched between VC (on) and VDD (off), an AC ground, so the switch adds no pole. The leg cascodes and the
switches are pfet_01v8. A leg that is switched off carries 10 to 80 fA at ff_hv_hot and code 0 (schematic
operating point), where the first cut's lvt cascodes leaked 0.3 to 2.7 uA per leg.

Cancellation sinks (nfet_01v8, L = 4 um) remove G times the rest current from OUT. Their reference XKR takes its
current from the PMOS reference line through XKP. Each sink has a series switch driven by the true code line.

A beta multiplier (MN1, MN2, MP1, MP2 and RS) with a start-up branch (MSA, MSB, MSC) supplies IREF, about 3.6 uA at
tt. RS and RZ are res_high_po, whose model is linear. The res_xhigh_po model's resistance falls with the voltage
across it and turns negative at some 100 V, and with RS in res_xhigh_po gmin stepping settled on false operating
points with the reference off on the extracted block, in four of five sign-off runs (one or two points each;
NRS sat near 1e8 V in the three points that were examined). The res_high_po reference also spreads less over the corners (2.6 to 5.0 uA against 2.3 to 5.5 uA).

The gate lines of MB, the booster load and the bleed (VBNF, VBL, VBB) and the sink reference VK are filtered
by res_xhigh_po of 35 um and MOS capacitors of 100 um2, because the reference's noise reached the input through
them (``doc/noise_supply_study.rst``, attempt 2).

2 Ports
=======

The ports are listed in the following table.

======  =====  ==============================================================
Port    Dir    Function
======  =====  ==============================================================
IN      in     anode input at the booster's VGS (0.40 to 0.51 V), sinks the anode current
OUT     out    output current into the network node, 0.35 V in every bench
G0..G3  in     gain code, G3 is the MSB, driven to VDD or VSS
VDD     pwr    1.5 V nominal, 1.35 V and 1.65 V extremes
VSS     pwr    ground and substrate
======  =====  ==============================================================

The output level of the benches (vout_cm, 0.35 V) is set by the network budget of eight channels. A spread event
at code 15 lifts the centre node by about 0.52 V, and 1 uA of rest current per channel adds 66 mV, so the node
stays under the 1.0 V output range from 0.35 V.

3 Sizing
========

``make size`` sizes the booster, M1, the booster load with its reference and the bleed with its reference from
``sizing/specs/anode_preamp.tcl`` (gm/ID at tt). The other devices are set by ratio to their references and keep
the unit fingers drawn in the schematic. The devices are listed in the following table, with the current at tt
in units of IREF.

==============  ===================  ===========  ======  =========  ========  ======================================
Device          Type                 W (um)       L (um)  nf         Current   Role
==============  ===================  ===========  ======  =========  ========  ======================================
XB              nfet_01v8_lvt        314.8        0.5     40         30 IREF   booster, gm/ID 22.6 at tt
XL, XLR         pfet_01v8_lvt        70.5, 2.3    1       9, 1       30, 1     booster load, gm/ID 8.3
RZ              res_high_po          0.35         2.84    -          -         lead zero at X, about 3.8 kohm
CZ              nfet_01v8            10           10      1          -         lead capacitor at X
XM1             nfet_01v8_lvt        81.4         0.35    11         13 IREF   common gate, gm/ID 22.6 at tt
XMB             nfet_01v8            26           2       13         13 IREF   sink at IN
XBL, XBR        pfet_01v8_lvt        197.8, 24.7  2       25, 4      8, 1      bleed into D1 and its reference
XPI, XCI        lvt, pfet_01v8       32           0.5     16         5 IREF    mirror input and its cascode
XPB, XCB        lvt, pfet_01v8       16           0.5     8          2.5 IREF  base leg, 8 units
XP0..XP3        pfet_01v8_lvt        2 to 16      0.5     1 to 8     G 5 IREF  binary legs, 1, 2, 4, 8 units
XC0..XC3        pfet_01v8            2 to 16      0.5     1 to 8     -         switched leg cascodes
XKR, XKP        nfet_01v8, lvt       8, 11        4, 2    16, 1      5.5 IREF  sink reference, 16 units
XKB, XK0..      nfet_01v8            4, 0.5 to 4  4       8, 1 to 8  -         cancellation sinks, 8 and 1 to 8 units
MVC, NVC        pfet_01v8, nfet      1, 2         1, 2    1          1 IREF    cascode bias VC
RS              res_high_po          0.35         21.05   -          IREF      reference resistor, about 21.9 kohm
RN, RL, RB      res_xhigh_po         0.35         35      -          -         bias line filters, about 200 kohm
FN, FL, FB, FK  nfet, pfet_01v8_lvt  10           10      1          -         bias line filter capacitors
==============  ===================  ===========  ======  =========  ========  ======================================

4 Headroom at 1.35 V
====================

The headroom of the devices that bind at 1.35 V is listed in the following table, at code 15, with VDS (VSD
for PMOS) and VDSAT from the sizing tool's tables, at rest and at the 20 uA anode peak. It was printed by
``make headroom CORNER=ss_lv_cold`` (and ``CORNER=ss_lv_hot``, ``CORNER=ff_hv_hot``) on the schematic with typical
passives. A dash marks a point below the tables' least VDS of 0.05 V.

=====================  ===================  ===================  ===================
Device, VDS / VDSAT    ss_lv_cold           ss_lv_hot            ff_hv_hot
(V), rest and peak
=====================  ===================  ===================  ===================
XL, booster load       0.155 / 0.152        0.311 / 0.246        0.732 / 0.261
                       0.126 / 0.152        0.294 / 0.246        0.713 / 0.261
XM1                    0.123 / 0.047        0.416 / 0.073        0.965 / 0.068
                       0.034 / -            0.334 / 0.078        0.878 / 0.073
XPI, mirror input      0.116 / 0.083        0.213 / 0.128        0.209 / 0.130
                       0.080 / 0.142        0.170 / 0.183        0.185 / 0.187
XBL, bleed             0.699 / 0.089        0.475 / 0.137        0.273 / 0.148
                       0.791 / 0.089        0.558 / 0.137        0.360 / 0.148
XMB                    0.528 / 0.128        0.459 / 0.210        0.412 / 0.197
=====================  ===================  ===================  ===================

The booster stack of the plan (VGS of XB, VGS of XM1 and VSD,sat of XL, plus 0.05 V, against VDD) leaves
-0.047 V at rest and -0.077 V at the peak at ss_lv_cold, and +0.015 V and -0.003 V at ss_lv_hot, so the booster
load runs at the edge of saturation at both 1.35 V corners. At ss_lv_cold and the peak, M1 keeps 34 mV and the
mirror devices 80 mV, both in triode. The review asks for VDSAT + 0.1 V on M1, which holds at ss_lv_hot and
ff_hv_hot and not at ss_lv_cold. The bleed keeps 0.13 V over its VDSAT at ff_hv_hot.

5 Sign-off results
==================

The worst figure of each row over the five corners, the 16 codes and, for zin and stability, both anode
currents is listed in the following table. It comes from ``signoff run signoff/anode_preamp.toml`` at commit
4a7c6de, on the RC-extracted layout, and ended ``SIGNOFF OPEN``.

=============  ===============  ========  ==========  ===============================
Row            Limit            Worst     Corner      State
=============  ===============  ========  ==========  ===============================
zin            <= 50 ohm        450.5     ss_lv_cold  missed at the 20 uA peak, pending
                                120.1     ss_lv_cold  missed at rest, pending
bw             >= 60 MHz        63.2      ss_lv_cold  met
dnl            +-0.5 LSB        -0.006    ff_hv_cold  met
gain_law       0.8 .. 1.2       0.942     ff_hv_hot   met
gain_error     +-10 %           -5.83     ff_hv_hot   met
noise          <= 100 nA        196.3     ss_lv_hot   missed, out of reach, pending
idd            <= 300 uA        286.1     ff_hv_hot   met
stability      >= 45 deg        44.5      ff_hv_cold  missed, pending
startup        >= 1             1         all         met
out_quiescent  +-1 uA           3.77      ss_lv_cold  missed, pending
pulse_gain     +-10 %           +11.1     ss_lv_hot   missed, pending
peaking        <= 3 dB          2.76      tt          met (stretch)
delay_spread   <= 1 ns          0.050     ss_lv_cold  met (stretch)
area           <= 15000 um2     37187     layout      missed (stretch)
=============  ===============  ========  ==========  ===============================

Against the first cut, noise falls from 647 to 196 nA, zin at rest from 176 to 120 ohm and the worst phase
margin rises from 33 to 44.5 deg, while bw, idd and the gain rows stay met. The rows mc_yield, mc_stability, psrr
and position are in section 7. zin meets its row at the ff corners and misses at tt by 1 ohm (51 ohm at rest).
The pulse gain exceeds the DC gain by about 11 %, where the loop's peaking lifts the response to the 10 ns rise.
``make predict`` at the same commit puts the tool's zin, gain and bandwidth at tt within 3.3 % of the sign-off
figures at every code.

6 Departures from the plan
==========================

The block departs from the plan in the points listed below.

- M1's body is at VSS. The plan allows an isolated p-well, which the layout generator does not draw. The stack
  of the plan's booster therefore fails at ss_lv_cold by 0.28 V when read from the tables at gm/ID 20
  (``tclsh sim/study/stack.tcl``). The block works there because its booster current falls to about 78 uA
  and M1 is wide, with the booster load at the edge of saturation.
- The reference is the first cut's beta multiplier. A VGS over R reference was tried and was flat over
  temperature, but both follow the resistor corner, so neither is flat between ss_lv_hot and ff_hv_hot
  (``doc/noise_supply_study.rst``, section 4).
- The input side of the mirror keeps its low-voltage cascode. Without it the mirror's ratio fell by 14 % at tt
  in a schematic run, because PI then sees its own VSG while the legs are cascoded.

7 Second bench set
==================

The psrr, mc and position benches run in sign-off on the RC-extracted block. Their figures are listed in the
following table, from the sign-off step of ``.ci/run`` at commit 192c20c.

=============  ===============  ==============================  ==========  ===============================
Row            Limit            Worst                           Corner      State
=============  ===============  ==============================  ==========  ===============================
psrr           >= 40 dB         40.1 dB                         ss_lv_cold  met (stretch)
mc_yield       >= 0.975         0 of 40 samples                 both        missed, pending (zin)
mc_stability   >= 45 deg        45.5 deg                        ss_lv_hot   met in all 80 samples
position       +-0.5 % pitch    +-47 %                          ff_hv_hot   missed (stretch), pending
=============  ===============  ==============================  ==========  ===============================

Every mismatch sample misses zin, as the nominal block does at both low-voltage corners, so mc_yield follows the
zin row. Without zin, bw and dnl would pass in 36 of 40 samples at ss_lv_cold, where four samples fall below 60
MHz (least 55.4 MHz), and in 40 of 40 at ss_lv_hot. The worst dnl of a sample is 0.41 LSB. The phase margin at
codes 0 and 15 keeps 45.5 deg or more in every sample.

The mc bench keeps one sample's mismatch by changing the code with ``alter`` on the pin sources, and it
revisits code 0 at the end. The repeated gain agrees to 0 ppm in every sample. Cin sits ahead of the input
sense source, so one AC sweep gives zin at 10 MHz, the bandwidth and the gain at 1 kHz, from which dnl is
formed. The sweep has 25 points a decade, which reads a one-pole fall about 0.3 % low against the ac bench's
50. The mc bench judges zin at rest only. The limits that ok is judged against are written into the deck by
the bench generator from the locked limits file.

The position bench finds the chain itself short of the stretch row. An ideal block on the 6.6 kohm, 60 fF chain
already gives +-4.2 % of pitch with X taken from the peaks of the end currents, because the far end's peak
arrives about 6 ns late on the 10 ns rise. The extracted block gives +-31 % at tt. The three-node event at code
15 lifts the network nodes by G = 1.4375 times the plan's 0.52 V estimate, so the least headroom is -163 mV at
ss_lv_cold.

Two simulator findings came from these benches. The res_xhigh_po model of the bias filter resistors (RN, RL and
RB) turns negative beyond about 250 V across its body and admits operating points with VBNF or VBL at kilovolts
and beyond. Gmin stepping reached them at one code in two of the 80 samples and in the three-node position case
at ss_lv_hot, in a sign-off run on the tree before commit 987c985. Nodesets on VBNF, VBL and VBB now steer the
first solution. The CI sign-off run at commit 987c985 then reached VBNF at 2.7 MV at code 2, +1 uA, ss_lv_cold
of the gain bench, which printed a gain error of -181 % and a dnl of 18 LSB there. The same deck on this
machine returns the true solution, and reaches the false one only under ``gminsteps=30`` or ``reltol=3e-3``, so
which solution ngspice returns depends on the host's rounding. Since commit 192c20c the gain bench solves its
two points per code as separate operating points, checks every net of the schematic against the rails with
0.3 V of margin, and solves a point that is off them again: by dynamic gmin stepping without the plain Newton
run, by spice3 gmin stepping in 30 steps and by source stepping. A code with a point still off the rails
prints failed. The other benches take the operating point that ngspice returns (pending row
design:op:rail-check), and res_high_po filters would remove the cause at 10 nA more noise (pending row
design:op:res-xhigh-solutions).

Sign-off runs on the KLU solver, which made the benches three to five times faster with the same figures. The
noise deck keeps the sparse solver, because ngspice runs ``.noise`` on it only.
