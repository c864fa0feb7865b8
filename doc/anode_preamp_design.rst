======================================
anode_preamp: design notes, revision 3
======================================

1 Circuit
=========

The block is a regulated common-gate stage. The anode sinks its current out of IN. M1 has its source at IN and
copies the anode current into node D1, while MB sinks the quiescent current IQ (16 IREF) from IN. The booster XB
is one common-source nfet_01v8_lvt with its gate at IN and its drain at X, which is the gate of M1. IN therefore
sits at the booster's VGS, 0.43 to 0.53 V over the corners on the extracted block (section 4.1), and no
reference voltage is needed. The input impedance is 1/(gm1 (1 + A)), with A the booster's gain at X.

M1 is a native nfet_05v0_nvt of L = 0.9 um with its body at VSS. Its VGS at the rest current is only 0.18 to 0.33 V
with its source at IN, so X sits close above IN and the booster's load keeps its headroom at ss_lv_cold, where
the nfet_01v8_lvt of revision 2 left it at the edge of saturation. The load XL is a pfet_01v8_lvt of L = 1 um at
a low gm/ID, mirrored from XLR through the filter RL. Its gate filter capacitor FL returns to IN instead of VDD
(current reuse). Above the filter's corner the load's gate follows IN, so the load adds its gm to the booster's
at the same current. The loop is compensated at X by a series res_high_po (RZ) and an NMOS capacitor (CZ), so X
looks resistive above the zero and the loop that the 10 pF source closes has one dominant pole at IN. X drives
only the gate of M1, and XB and XM1 are placed side by side to keep X short.

D1 holds the input of the PMOS mirror, a low-voltage cascode (PI with its cascode CI) and the bleed XBL, which
carries most of IQ. The mirror's gates (net VG) are not tied to D1. A servo holds D1 at VR, a drop below VDD set by
IREF. Its pair XDA (gate on D1) and XDB (gate on VR), with the tail XDT (about 0.05 IREF) and the PMOS load XDL and
XDM, drives VG, so the mirror's input carries the current that keeps D1 at VR. VR is VDD less the drop of XRR
(res_xhigh_po, about 120 kohm) that carries 1 IREF from XRK, 0.45 to 0.67 V over the corners (section 4.1). D1
therefore no longer sits at the mirror diode's VSG, which spans 0.29 to 0.69 V over the corners, and the shift of
VG below D1 changes sign between ss_lv_cold and ff_hv_hot as the window of the plan asks (section 4.2). The servo's
tail and XRK's current come from VDD, and only the gate of XDA sits on D1, so no bias current leaves D1 to be
copied to OUT. Two anti-parallel pfet_01v8 capacitors (XQA and XQB, 10 by 10 um) between VG and D1 set the servo's
dominant pole (section 4.3).

The base leg (8 units) is always on, and the binary legs have 1, 2, 4 and 8 units, so G = (8 + code)/16. Each
leg's cascode gate is switched between VC (on) and VDD (off), an AC ground, so the switch adds no pole. The
cascodes XCI, XCB and XC0 to XC3 are pfet_01v8 of L = 0.25 um at twice the width of revision 2, which lowers
their VDSAT, because XCI's headroom binds at ff_hv_hot. A leg that is switched off carries 2.7 to 21 pA at
ff_hv_hot and code 0 in the schematic's operating point (``tclsh sim/study/branch_currents.tcl -code 0`` at
commit a43e9db), against 10 to 80 fA with revision 2's cascodes of L = 0.5 um.

Cancellation sinks (nfet_01v8, L = 4 um) remove G times the rest current from OUT. Their reference XKR takes its
current from the PMOS reference line through XKP, a fixed copy of IREF. Each sink has a series switch driven by
the true code line.

A beta multiplier (MN1, MN2, MP1, MP2 and RS) with a start-up branch (MSA, MSB, MSC) supplies IREF, 3.6 uA at tt.
RS and RZ are res_high_po, whose model is linear. The res_xhigh_po model's resistance falls with the voltage
across it and turns negative at some 100 V, and with RS in res_xhigh_po gmin stepping settled on false operating
points with the reference off on the extracted block. The res_high_po reference also spreads less over the
corners (2.6 to 5.0 uA against 2.3 to 5.5 uA).

The gate lines of MB, the booster load and the bleed (VBNF, VBL, VBB) and the sink reference VK are filtered by
res_xhigh_po of 35 um and MOS capacitors of 100 um2 (FN, FL, FB and FK), because the reference's noise reached
the input through them (``doc/noise_supply_study.rst``, attempt 2). FN and FK are nfet_01v8 with the gate on the
line and drain, source and body at VSS. Revision 2 drew them with the drain on the line and the gate on VSS,
which put no gate capacitance on VBNF and VK.

2 Ports
=======

The ports are listed in the following table.

======  =====  ==============================================================
Port    Dir    Function
======  =====  ==============================================================
IN      in     anode input at the booster's VGS (0.43 to 0.53 V), sinks the anode current
OUT     out    output current into a node held at 0.35 V in every bench except the position bench
G0..G3  in     gain code, G3 is the MSB, driven to VDD or VSS
VDD     pwr    1.5 V nominal, 1.35 V and 1.65 V extremes
VSS     pwr    ground and substrate
======  =====  ==============================================================

IN's level is the booster's VGS at its current, measured by the headroom bench of the sign-off run at commit
1e51a02 on the extracted block with the corner passives: 0.475 V at tt, 0.530 V at ss_lv_cold, 0.457 V at
ss_lv_hot, 0.501 V at ff_hv_cold and 0.432 V at ff_hv_hot, at rest. The output level of the benches (vout_cm, 0.35
V) is set by the network budget of eight channels (pending row design:range:spread-event).

3 Sizing
========

``make size`` sizes the booster, M1, the booster load with its reference and the bleed with its reference from
``sizing/specs/anode_preamp.tcl`` (gm/ID or ID/W at tt). M1 is sized from the nfet_05v0_nvt tables at its VSB
of 0.47 V. The other devices are set by ratio to their references and keep the unit fingers drawn in the
schematic. The devices are listed in the following table, with the drain current at tt, code 15 and rest in the
schematic's operating point, as ``make predict`` at commit 1e51a02 prints it.

==============  ===================  =============  =========  =========  ==========  ======================================
Device          Type                 W (um)         L (um)     nf         ID (uA)     Role
==============  ===================  =============  =========  =========  ==========  ======================================
XB              nfet_01v8_lvt        314.8          0.5        40         91.8        booster
XL, XLR         pfet_01v8_lvt        70.47, 2.31    1          9, 1       91.8, 3.6   booster load, gm/ID 8.3
RZ              res_high_po          0.35           2          -          -           lead zero at X, about 3 kohm
CZ              nfet_01v8            15             10         1          -           lead capacitor at X
XM1             nfet_05v0_nvt        76.1           0.9        10         56.5        common gate, native
XMB             nfet_01v8            32             2          16         56.5        sink at IN, 16 IREF
XBL, XBR        pfet_01v8_lvt        271.95, 24.72  2          35, 4      37.5, 3.7   bleed into D1 and its reference
XPI, XCI        lvt, pfet_01v8       32, 64         0.5, 0.25  16, 32     19.1        mirror input and its cascode
XPB, XCB        lvt, pfet_01v8       16, 32         0.5, 0.25  8, 16      9.6         base leg, 8 units
XP0..XP3        pfet_01v8_lvt        2 to 16        0.5        1 to 8     1.2 to 9.6  binary legs, 1, 2, 4, 8 units
XC0..XC3        pfet_01v8            4 to 32        0.25       2 to 16    -           switched leg cascodes
XDA, XDB        nfet_01v8_lvt        8              1          1          0.1         servo pair, gates on D1 and VR
XDT             nfet_01v8            0.42           8          1          0.2         servo tail
XDL, XDM        pfet_01v8_lvt        2              1          1          0.1         servo load, XDM drives VG
XRR, XRK        res_xhigh_po, nfet   0.35, 2        21, 2      -, 1       3.6         servo reference VR, about 120 kohm
XQA, XQB        pfet_01v8            10             10         1          -           servo capacitors between VG and D1
XKR, XKP        nfet_01v8, lvt       2, 2.75        4, 2       4, 1       4.9         sink reference
XKB, XK0..      nfet_01v8            4, 0.5 to 4    4          8, 1 to 8  -           cancellation sinks, 8 and 1 to 8 units
MVC, NVC        pfet_01v8, nfet      0.42, 2        0.7, 2     1          3.4         cascode bias VC
RS              res_high_po          0.35           21.05      -          3.6         reference resistor, about 21.9 kohm
RN, RL, RB      res_xhigh_po         0.35           35         -          -           bias line filters, about 200 kohm
FN, FL, FB, FK  nfet, pfet_01v8_lvt  10             10         1          -           bias line filter capacitors
==============  ===================  =============  =========  =========  ==========  ======================================

Booster and M1 together draw 211 uA at ff_hv_hot at rest in the schematic's operating point at code 15 (134.8
and 76.6 uA, ``tclsh sim/study/branch_currents.tcl`` at commit a43e9db), against about 200 uA in the plan's
supply budget. The block holds the idd row with them (section 5).

4 Headroom at 1.35 V
====================

4.1 Levels and margins
----------------------

The headroom bench of the sign-off run checks the least margin (VDS less VDSAT from the tool's tables) of M1,
the booster, its load, the bleed, XPI, XCI, MB and the leg cascodes, at rest and at the 20 uA peak, code 15, on
the extracted block with the corner passives and the block's own reference. The least margin is the binding
project row headroom (at least 0 V at every corner). The bench also prints the levels of the inner nets. Both
are listed in the following table, from the sign-off run at commit 1e51a02 (``make signoff``).

==========  ====  =====  =====  =====  =====  =====  ========  ============  =============
Corner      VDD   IN     X      D1     VG     VR     VDD - D1  Least margin  Device, state
==========  ====  =====  =====  =====  =====  =====  ========  ============  =============
tt          1.50  0.475  0.723  0.937  1.043  0.939  0.563     0.138         XCI, rest
ss_lv_cold  1.35  0.530  0.863  0.903  0.673  0.905  0.447     0.084         XPI, peak
ss_lv_hot   1.35  0.457  0.681  0.740  0.905  0.742  0.610     0.122         M1, peak
ff_hv_cold  1.65  0.501  0.780  1.153  1.156  1.154  0.497     0.134         XCI, rest
ff_hv_hot   1.65  0.432  0.609  0.977  1.381  0.978  0.674     0.137         XCI, rest
==========  ====  =====  =====  =====  =====  =====  ========  ============  =============

The levels are at rest, in volts. The margins of the devices that bind at some corner are listed in the following
table, in volts of VDS (VSD for PMOS) less VDSAT, from the same run.

==========  ========  ========  =========  =========  =========  ========
Corner      M1, peak  XL, peak  XPI, peak  XCI, rest  XBL, peak  MB, rest
==========  ========  ========  =========  =========  =========  ========
tt          0.321     0.553     0.185      0.138      0.445      0.307
ss_lv_cold  0.266     0.334     0.084      0.169      0.367      0.413
ss_lv_hot   0.122     0.426     0.176      0.155      0.485      0.263
ff_hv_cold  0.535     0.674     0.167      0.134      0.389      0.367
ff_hv_hot   0.368     0.737     0.249      0.137      0.514      0.211
==========  ========  ========  =========  =========  =========  ========

Every bound device keeps at least 84 mV over its VDSAT. At ss_lv_cold and the peak, M1 keeps 0.27 V over its
VDSAT, where revision 2 left it a VDS of 34 mV, and XCI keeps 0.14 V at ff_hv_hot, where it was in triode
(review R17). The booster stack (VDD less the booster's VGS, M1's VGS and the load's VSD,sat) leaves 0.28 V at
the ss_lv_cold peak. VR's drop from VDD is 1 IREF times XRR, so it follows the bias current and the resistor
corner: 0.45 V at ss_lv_cold, 0.56 V at tt and 0.67 V at ff_hv_hot. D1 sits within 2.1 mV of VR at rest and
within 4.3 mV at the peak at every corner.

4.2 D1's window
---------------

The shift of the mirror's gate below D1 (D1 less VG) is listed in the following table against the window of
the plan, from the same run. The servo holds D1 at VR, so the shift is whatever the mirror's VSG leaves, and it
changes sign between the slow cold and the fast hot corner.

==========  ==================  =============  =============  ======
Corner      Window of the plan  D1 - VG, rest  D1 - VG, peak  Inside
==========  ==================  =============  =============  ======
ss_lv_cold  at least +0.15      +0.230         +0.293         yes
tt          at most +0.12       -0.105         -0.039         yes
ss_lv_hot   at most +0.08       -0.165         -0.091         yes
ff_hv_cold  none given          -0.003         +0.054         -
ff_hv_hot   at most -0.135      -0.404         -0.338         yes
==========  ==================  =============  =============  ======

The figures are in volts. This repeats the plan's probe of the D1 form on the real reference and the corner
passives, on the extracted block. The window's edges assume M1 at VDSAT + 0.1 V at the peak and XCI at VDSAT +
0.05 V at rest. The headroom row judges the same devices at VDSAT + 0 V, and the table in section 4.1 gives their
margins.

4.3 Servo loop
--------------

The servo's loop (D1 through XDA, XDM, VG and XPI back to D1) counts in the stability row. The sign-off command of
the loop bench is ``tclsh benches/loop.tcl loop servo``: besides the regulation loop at M1's gate, it writes a
second deck with Tian's probe at the gate of XDA, the nfet_01v8_lvt whose gate lies on D1, and prints its 32
margins (16 codes, at rest and at the peak) after the regulation loop's. Both sets are listed in the following
table as the least and greatest margin per corner, from ``make signoff`` at commit cd13ddb on the extracted
block.

==========  ================  ============
Corner      Regulation (deg)  Servo (deg)
==========  ================  ============
tt          56.6 to 57.8      82.5 to 82.8
ss_lv_cold  56.8 to 57.3      83.7 to 84.4
ss_lv_hot   55.9 to 56.4      82.5 to 82.6
ff_hv_cold  57.7 to 59.5      82.8 to 83.7
ff_hv_hot   56.7 to 58.0      83.5 to 83.9
==========  ================  ============

The regulation loop stays the binding one. The tests servo-1.1 to servo-2.4 (tests/benches.test) check the servo's
break on a two-pole stand-in against its own margin, 180 - atan(fc/p1) - atan(fc/p2), within 0.05 deg.

``tclsh sim/study/servo_loop.tcl`` breaks the same loop on the schematic with an LC break (1 GH, 1 F) at the gate
of XDA, at code 15, and reads the loop gain -V(D1)/V(DTAP). Its figures at commit 1e51a02 are listed in the
following table. The last column is the greatest loop gain from the first sweep point past 2 MHz (2.24 MHz) to 1
GHz.

==========  =====  ==============  ==================  ================
Corner      State  Crossing (MHz)  Phase margin (deg)  Above 2 MHz (dB)
==========  =====  ==============  ==================  ================
tt          rest   0.595           87.13               -11.55
tt          peak   0.657           87.30               -10.70
ss_lv_cold  rest   0.367           87.84               -15.78
ss_lv_cold  peak   0.375           88.07               -15.58
ss_lv_hot   rest   0.450           87.40               -14.00
ss_lv_hot   peak   0.509           87.43               -12.93
ff_hv_cold  rest   0.735           86.99               -9.70
ff_hv_cold  peak   0.704           87.53               -10.07
ff_hv_hot   rest   0.616           87.20               -11.24
ff_hv_hot   peak   0.665           87.46               -10.58
==========  =====  ==============  ==================  ================

The servo crosses unity under 1 MHz with close to 90 deg of phase margin on the schematic, and extraction takes
4 to 5 deg of it. tests/study.test checks the study's reading against a two-pole stand-in.

4.4 Corner crossings
--------------------

The zin bench was run once outside CI on the extracted netlist of the sign-off run at commit 1e51a02 at the
crossings of the corner ranges: sf and fs at 1.35 V and 1.65 V, -40 C and 85 C with typical passives, and ff with
high passives and ss with low passives at the matching voltage and temperature (``tclsh runner/run.tcl -config
sim/study/crossings.toml -netlist EXTRACTED -benches zin``, corners in ``sim/study/crossings.limits.toml``). The
worst zin over the 16 codes and both anode currents is listed in the following table.

=================  =======  =======  ========  ========  =========  ======
Crossing           Process  VDD (V)  Temp (C)  Passives  zin (ohm)  Row
=================  =======  =======  ========  ========  =========  ======
sf_lv_cold         sf       1.35     -40       typical   50.42      missed
sf_lv_hot          sf       1.35     85        typical   55.99      missed
sf_hv_cold         sf       1.65     -40       typical   42.72      met
sf_hv_hot          sf       1.65     85        typical   48.73      met
fs_lv_cold         fs       1.35     -40       typical   53.43      missed
fs_lv_hot          fs       1.35     85        typical   59.59      missed
fs_hv_cold         fs       1.65     -40       typical   44.90      met
fs_hv_hot          fs       1.65     85        typical   49.70      met
ff_hv_cold_highrc  ff       1.65     -40       high      59.52      missed
ff_hv_hot_highrc   ff       1.65     85        high      66.11      missed
ss_lv_cold_lowrc   ss       1.35     -40       low       37.03      met
ss_lv_hot_lowrc    ss       1.35     85        low       49.29      met
=================  =======  =======  ========  ========  =========  ======

Six of the twelve crossings miss the 50 ohm row, each at code 0 and at rest. High passives raise zin by 64 %
at ff (66.1 ohm against 40.3 ohm at ff_hv_hot), and low passives lower it by 40 % at ss (37.0 ohm against 61.8 ohm
at ss_lv_cold). This is what a bias set by RS gives: the beta multiplier's current, and with it the
transconductances of M1 and the booster, follow the resistor corner. The crossings' misses stand in the pending row
design:crossings:zin beside the zin row. The run took 6 min 43 s on this machine.

The table leaves out fast transistors at 1.35 V, which the study's corners do not hold. At fast transistors, 1.35 V
and 85 C the zin row fails with typical and with high passives, and with high passives the bw row fails too. Both
stand in the pending rows design:crossings:zin and design:crossings:bw.

5 Sign-off results
==================

The worst figure of each row over the five corners, the 16 codes and, for zin and stability, both anode
currents is listed in the following table. It comes from ``make signoff`` at commit 1e51a02, on the
RC-extracted layout, and the revision-2 figures (commit 4a7c6de, and 192c20c for psrr, mc and position) are
beside it.

=============  ============  ======  ==========  ==========  =============================
Row            Limit         Worst   Corner      Revision 2  State
=============  ============  ======  ==========  ==========  =============================
zin            <= 50 ohm     69.1    ss_lv_hot   450.5       missed at rest, pending
bw             >= 60 MHz     63.0    ss_lv_hot   63.2        met
dnl            +-0.5 LSB     -0.011  ff_hv_cold  -0.006      met
gain_law       0.8 .. 1.2    1.013   ss_lv_cold  0.942       met
gain_error     +-10 %        +1.76   ss_lv_cold  -5.83       met
noise          <= 100 nA     177.7   ss_lv_hot   196.3       missed, out of reach, pending
idd            <= 300 uA     288.0   ff_hv_hot   286.1       met
stability      >= 45 deg     55.9    ss_lv_hot   44.5        met
startup        >= 1          1       all         1           met
out_quiescent  +-1 uA        4.99    ss_lv_cold  3.77        missed, pending
pulse_gain     +-10 %        +3.70   ss_lv_cold  +11.1       met
headroom       >= 0 V        0.084   ss_lv_cold  -           met
peaking        <= 3 dB       0.367   ss_lv_cold  2.76        met (stretch)
delay_spread   <= 1 ns       0.027   ff_hv_hot   0.050       met (stretch)
area           <= 15000 um2  45091   layout      37187       missed (stretch)
=============  ============  ======  ==========  ==========  =============================

The run ended ``SIGNOFF OPEN`` (DRC, LVS and extraction clean). zin is met at the ff corners (36.2 and 40.3 ohm)
and missed at ss_lv_hot (69.1 ohm), ss_lv_cold (61.8 ohm) and tt (50.3 ohm), each at code 0 and at rest. At the 20
uA peak it reads 54.8, 45.5 and 40.5 ohm there, where revision 2 gave 450 ohm at ss_lv_cold. The schematic gives
51.1, 44.6 and 37.8 ohm at rest at the same three corners (``tclsh sim/study/reuse_split.tcl``, FL on IN), so
extraction adds 33 to 38 %. Which of the extracted resistance and capacitance at IN, X and D1 dominates has not
been separated by a run on this commit. The loop now keeps 55.9 deg at its worst corner, and the pulse gain is
within 3.7 % of the DC gain. On the schematic the loop bench gives 56.2 to 58.4 deg over every corner, code and
both anode currents (``tclsh runner/run.tcl -benches loop`` at commit 1e51a02), so RZ and CZ hold the 55 deg that
the plan asks of the schematic, and extraction moves the margin by less than 1.2 deg. Since commit cd13ddb the
stability row also holds the servo loop's margins, 82.5 deg or more (section 4.3). ``make signoff`` at cd13ddb gave
every other row's worst figure as in the table, to the printed digits. The gain error at ff_hv_hot is +0.54 to
+0.90 %, against -5.8 % in revision 2, where D1 followed the mirror diode's VSG. The bleed keeps 0.51 V over its
VDSAT there. The supply current is 288.0 uA at ff_hv_hot and code 15, 12 uA under the row. The noise row stays out
of reach (``doc/noise_supply_study.rst``, attempt 4).

6 Departures from the plan
==========================

The block departs from the plan in the points listed below.

- D1 is held by the servo, the second of the plan's two forms, not by a shift that tracks the lvt PMOS
  threshold. The servo sets D1 from VDD and a resistor drop, independent of the PMOS threshold, and its bias
  current flows from VDD, so none of it reaches OUT.
- FL is whole on IN. The split between IN and VDD was run (``doc/noise_supply_study.rst``, section 8), and the
  zin row, which binds, takes the whole reuse. The psrr stretch row is missed.
- Booster and M1 draw 211 uA at ff_hv_hot, above the plan's about 200 uA, and the idd row holds with them.
- The input side of the mirror keeps its low-voltage cascode. Without it the mirror's ratio fell by 14 % at tt
  in a schematic run of revision 2, because PI then sees its own VSG while the legs are cascoded.
- The reference is the first cut's beta multiplier. A VGS over R reference was tried and was flat over
  temperature, but both follow the resistor corner (``doc/noise_supply_study.rst``, section 4).

7 Second bench set
==================

The psrr, mc and position benches run in sign-off on the RC-extracted block. Their figures are listed in the
following table, from ``make signoff`` at commit 1e51a02.

============  =============  =====================  =====================  ==========  =========================
Row           Limit          Worst                  Corner                 Revision 2  State
============  =============  =====================  =====================  ==========  =========================
psrr          >= 40 dB       37.8 dB                ss_lv_cold             40.1 dB     missed (stretch), pending
mc_yield      >= 0.975       3 and 0 of 40 samples  ss_lv_cold, ss_lv_hot  0 of 40     missed, pending
mc_stability  >= 45 deg      54.3 deg               ss_lv_hot, sample 23   45.5 deg    met in all 80 samples
position      +-0.5 % pitch  +-134.6 %              ff_hv_hot              +-47.4 %    missed (stretch), pending
============  =============  =====================  =====================  ==========  =========================

Most mismatch samples miss zin, as the nominal block does at both low-voltage corners, so mc_yield follows the
zin row. zin misses in 37 and 40 samples at ss_lv_cold and ss_lv_hot (a sample's worst zin is 47.4 to 91.3 ohm
and 62.0 to 88.4 ohm). The bandwidth falls under 60 MHz in 2 and 11 samples (least 56.0 and 52.2 MHz, against
73.6 and 63.0 MHz for the nominal block), and dnl exceeds 0.5 LSB in 8 and 2 samples (worst -0.71 and -0.55
LSB, against 0.011 LSB for the nominal block). The phase margin at codes 0 and 15 keeps 54.3 deg or more in
every sample.

The mc bench keeps one sample's mismatch by changing the code with ``alter`` on the pin sources, and it
revisits code 0 at the end. The repeated gain agrees to 0 ppm in every sample. Cin sits ahead of the input
sense source, so one AC sweep gives zin at 10 MHz, the bandwidth and the gain at 1 kHz, from which dnl is
formed. The sweep has 10 points a decade, and the phase margin at codes 0 and 15 comes from Tian's two
injections as in the loop bench (section 8.2). The mc bench judges zin at rest only. The limits that ok is
judged against are written into the deck by the bench generator from the locked limits file.

PSRR falls from 40.1 dB to 37.8 dB at ss_lv_cold with the current reuse, as review R21 foresaw
(``doc/noise_supply_study.rst``, section 8). The position error is +-134.6 % of pitch at ff_hv_hot, 51 % at
ss_lv_hot, 38 % at tt, 29 % at ff_hv_cold and 20 % at ss_lv_cold. An ideal block on the 6.6 kohm, 60 fF chain
already gives +-4.2 % with X taken from the peaks of the end currents, because the far end's peak arrives about
6 ns late on the 10 ns rise. The rest current at ff_hv_hot (-3.7 uA) and the block's output capacitance add the
rest, which the position study of the output issue takes apart. The three-node event at code 15 leaves 117 mV,
114 mV, 33 mV and 20 mV of headroom at tt, ss_lv_hot, ff_hv_cold and ff_hv_hot, and takes an output 157 mV out
of its range at ss_lv_cold (pending row design:range:spread-event).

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
prints failed. Since commit 0b4327f every bench runs this check (section 8), and res_high_po filters would
remove the cause at 10 nA more noise (pending row design:op:res-xhigh-solutions).

The sign-off header selects the KLU solver, which made the revision-2 benches three to five times faster with
the same figures. The noise deck has always used the sparse solver, because ngspice runs ``.noise`` on it only.
The zin, idd and psrr decks moved to it at commit 2cb2f6c (section 8.5), the gain, mc and loop decks at commit
a26f20d, and the ac, pulse and headroom decks at commit 1a053d9. Only the position deck, which solves every point
by gmin stepping, and the start-up deck, which solves no operating point, stay on KLU (section 8.6).

8 Operating-point check and bench cost
======================================

Sections 8.1 to 8.4 were measured on the revision-2 block. Section 8.5 gives the cost of revision 3, and section
8.6 the solver of each deck since commit a26f20d with the time of the CI runs since then.

8.1 Operating-point check
-------------------------

Every bench (zin, ac, gain, noise, idd, startup, pulse, psrr, loop, mc and position) runs its analysis through the
control lines of ``cace/op_check.spice``, which the bench generator writes into each deck. The generator takes the
inner nets of anode_preamp from the schematic netlist, so a net added to the schematic is checked as well. Every
inner net of each block instance and every net on its pins must lie within 0.3 V beyond ground and VDD at the
point that the analysis starts from. That point is the operating point of an AC or noise sweep, the first sample
of a transient, and the last sample of a start-up ramp, which starts from 0 V. A point off the rails is solved
again by dynamic gmin stepping without the plain Newton run, by spice3 gmin stepping in 30 steps and by source
stepping. The figures of a point that is still off the rails print failed, and ``benches/loop.tcl`` names the
code of such a point in its error. The start-up bench tries once, because its ramp is the test. A net that the
netlist lacks voids the run through ngspice's error on the missing vector.

The tests of the check are listed in the following table.

==================================================================  ====================================
Case                                                                Test
==================================================================  ====================================
a net 10 mV above VDD + 0.3 V, every bench: every figure fails      rail-1.1
the same net 10 mV inside the rail: no figure fails                 rail-1.2
10 mV past and inside the lower rail, in an AC and a transient      rail-1.3
every block of the position bench is checked                        rail-1.4
one attempt in the start-up bench                                   rail-1.5
a first solution off the rails that the second attempt mends        rail-2.1 (gain, zin, ac, pulse)
a bench that starts by gmin stepping (position): no plain run       rail-2.1, gain-2.8, gain-2.9
a point that no attempt mends                                       gain-2.6, rail-1.1
a stand-in without one of the checked nets                          rail-3.1, rail-3.2
the net list read from the netlist, a net added, unreadable input   gen-4.1 to gen-4.7
==================================================================  ====================================

8.2 Analysis points
-------------------

The mc and loop benches read the bandwidth and the phase margin on the cubic through the four points around the
first fall (``cace/crossing.spice``), so their sweeps have 10 points a decade. On the extracted block at tt, code
0, the phase margin read this way on 10 points a decade was 45.2329 deg, against 45.2338 deg on 40. A resonance
between two points bends the cubic. Where the cubics one point earlier and one point later read the phase more
than 0.05 deg apart, Tian's two runs are therefore repeated over 11 linear points across the fall
(``cace/tian.spice``, tests loop-1.3, loop-1.4 and loop-1.10). No code, corner or sample of the extracted block
needed the repeat in the sign-off step of ``.ci/run`` at commit 9063e4f. Every deck saves only the vectors that
it reads, because each lookup in a plot of the whole extracted netlist is slow.

8.3 Cost
--------

The core time of each bench on the extracted block is listed in the following table. It comes from the sign-off
step of ``.ci/run`` on a clean clone of commit 9063e4f, on 2 cores of this machine (``taskset -c 0,1``, empty
HOME). Each run is one single-threaded ngspice process and two ran at a time, so the time from the first to the
last file of a run's folder is its core time. The mc row gives the mean of the 40 samples at each corner. The
last column is the same sum from a sign-off run of the tree at 63b6b59 on 8 cores of this machine, eight runs at
a time.

========  ==================================================  =====  ==========  ==========  ==========  =========  ======  =======
Bench     Analyses per corner                                 tt     ss_lv_cold  ss_lv_hot   ff_hv_cold  ff_hv_hot  Sum     63b6b59
========  ==================================================  =====  ==========  ==========  ==========  =========  ======  =======
zin       32 AC points at 10 MHz (16 codes, rest and peak)    8.3    28.2        15.7        12.1        7.1        71      85
ac        16 AC sweeps, 1 kHz to 1 GHz, 50 a decade           16.8   21.4        22.4        22.8        17.0       101     165
gain      32 operating points (16 codes, +1 and -1 uA)        7.0    19.4        13.0        6.5         4.9        51      80
noise     16 noise sweeps, 1 kHz to 100 MHz, 50 a decade      119.6  186.3       183.3       98.2        97.4       685     646
idd       16 operating points                                 7.8    15.0        9.4         4.9         3.3        40      29
loop      64 AC sweeps, 10 kHz to 2 GHz, 10 a decade          47.9   87.5        62.0        53.7        53.6       305     467
startup   2 transients from 0 V (1 us and 1 ms ramps)         19.3   26.3        19.0        20.7        18.0       103     144
pulse     16 transients of 120 ns                             34.6   34.8        35.6        28.7        31.4       165     314
psrr      32 AC points at 1 MHz                               7.4    19.1        12.3        9.8         5.8        55      89
mc        per sample 17 AC sweeps, 1 kHz to 1 GHz, and 4      -      21.3        13.7        -           -          1400    3235
          Tian sweeps, 10 kHz to 2 GHz, 10 a decade
position  2 transients of 8 blocks (7.5 us and 0.5 us)        200.6  241.5       226.7       264.2       205.9      1139    1067
total                                                                                                               4114    6320
========  ==================================================  =====  ==========  ==========  ==========  =========  ======  =======

Every bench costs most at the low-voltage corners. At ss_lv_cold, plain Newton fails on the extracted block and
dynamic gmin stepping follows, so one operating point takes about 300 iterations against about 25 at tt and the
ff corners. These counts come from ``rusage totiter`` after two operating points (codes 0 and 15) on the sign-off
headers and the extracted netlist, in runs on this machine before commit 0b4327f.

The steps of the same ``.ci/run`` are listed in the following table. The whole run took 2338 s, against 3864 s at
2f3085e on the same 2 cores.

=======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Step     home  netlist  benches  fresh  tables  layout  test  signoff  predict  netnoise  pending  total
=======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Time, s  0     0        2        0      56      3       110   2122     42       0         0        2338
=======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====

The install step took 3 s. A second run on a clean clone of commit 2313d6e, which changes only the documents and
the pending list, took 2741 s on the same 2 cores (sign-off 2501 s, tests 130 s) with the same figures, so the
run time varies by about 17 % from run to run on this machine.

8.4 Figures against the previous benches
----------------------------------------

The worst figure of each row from the sign-off step of ``.ci/run`` at commit 9063e4f is listed in the following
table against a sign-off run of the tree at 63b6b59 on 8 cores of this machine. Every row agrees to the digits
that the earlier figures were recorded with.

=============  ==========  ==========  ==========
Row            63b6b59     9063e4f     Corner
=============  ==========  ==========  ==========
zin            450.5       450.5       ss_lv_cold
bw             63.25       63.25       ss_lv_cold
dnl            -0.00602    -0.0060188  ff_hv_cold
gain_law       0.94219     0.94219     ff_hv_hot
gain_error     -5.832      -5.8319     ff_hv_hot
noise          196.283     196.283     ss_lv_hot
idd            286.059     286.06      ff_hv_hot
stability      44.447      44.447      ff_hv_cold
startup        1           1           all
out_quiescent  3.7715      3.7715      ss_lv_cold
pulse_gain     11.142      11.142      ss_lv_hot
peaking        2.760       2.7603      tt
psrr           40.104      40.104      ss_lv_cold
delay_spread   0.0500      0.050018    ss_lv_cold
mc_yield       0           0           both
mc_stability   45.513      45.51       ss_lv_hot
position       -47.41      -47.408     ff_hv_hot
area           37187       37187       layout
=============  ==========  ==========  ==========

The mc and loop benches changed their analysis points, so both were also run at one point in both versions on the
same header and extracted netlist, those of the sign-off step at 9063e4f (``tclsh benches/loop.tcl loop`` and
``tclsh benches/loop.tcl mc`` in the two trees). The loop bench at ff_hv_cold gives the 32 phase margins of
63b6b59 within 0.002 deg. The mc bench at ss_lv_cold, sample 1, gives the same zin (124.262 ohm) and dnl
(-0.164 LSB), a least bandwidth 0.14 % higher (66.829 against 66.738 MHz, where the previous linear reading on
25 points a decade read a one-pole fall about 0.3 % low), and phase margins within 0.005 deg (61.671 and 61.538
deg).

8.5 Revision 3: operating points and solver
-------------------------------------------

The extracted revision-3 block has 9221 lines with 6800 resistors and 2085 capacitors (sign-off step of
``.ci/run`` at commit 2cb2f6c). From the fixed guesses of ``sim/nodeset.spice`` the plain Newton run fails on it
at every corner under KLU, and each operating point then takes 300 to 600 iterations of dynamic gmin stepping against about 25
from guesses near the point (``rusage totiter`` in runs on this machine before commit ec3a8a4). ``.ci/run`` on a
clean clone of commit c7e2224 took 4350 s on 2 cores, with a sign-off step of 4120 s.

Three changes cut the operating points' cost. The decks of the zin, ac, gain, noise, idd, loop, pulse, psrr and mc
benches include ``cace/op_guesses.spice``, which gives IN and 19 inner nets of the cell their guesses as
parameters ns_<net> at the levels of the extracted block at tt, code 0, at rest. ``cace/op_prime.spice`` then
runs first in each deck. It solves the deck's own first point and, where IN and every guessed net lie within
0.3 V beyond the rails, sets each ns_<net> to that point's level and resets the circuit, so that every later point
of the run starts from them. A reset keeps the mismatch of an mc sample (sample 3 at ss_lv_cold gave zin within
0.034 % and dnl within 0.15 % of 0.088 LSB with and without the prime). The start-up bench starts from uic and
the position bench has its own guesses, so neither includes the files. ngspice 45 stops with a ``.nodeset`` syntax
error where a guess in braces names a net that the deck lacks, so the guesses are not part of the header that
every deck shares.

The second change is the solver. Under KLU the plain Newton run still fails at about half of the code changes
after the prime, while the sparse solver converges from the same guesses. The sparse solver costs more for each
AC point, so only the decks whose analyses are operating points or a single frequency use it. The following
table lists the time of one deck at tt on each solver, with the number of the deck's analyses whose operating
point needed gmin stepping. The runs used the decks and extracted netlists of the CI runs at commits c16b0c9
and 2522e16, one core each, while a CI run held two others.

=====================================  ======  ======  ============  ============
Deck at tt                             KLU, s  Sparse  Gmin on KLU   Gmin, sparse
=====================================  ======  ======  ============  ============
zin (32 points at 10 MHz)              64      31      20 of 33      0
idd (16 points)                        26      14      10 of 17      0
psrr (32 points at 1 MHz)              53      22      20 of 33      0
gain (32 points)                       61      21      23 of 35      0
ac (16 sweeps of 301 points)           45      87      10 of 17      0
mc, sample 1 at ss_lv_cold             40      53      9 of 22       1 of 22
=====================================  ======  ======  ============  ============

Since commit 2cb2f6c the zin, idd and psrr decks run on the sparse solver, and their figures agree with KLU's
within 3, 78 and 3 ppm. The gain deck reads the gain error and dnl from the difference of two points per code,
which the solver moved by 0.019 points and 0.0025 LSB, so it was left on KLU for the CI run at 2cb2f6c. The
figures below show that KLU's are the less exact ones. On KLU, the zin deck at tt
needed gmin stepping at 20 to 24 of its 32 points. With ``itl1`` at 50 it took 68 s against 82 s at the default
100 in one run, with the same 20 points on gmin stepping, while 30 gave 83 s and 400 gave 112 s, so no setting
gave a clear gain. Neither ``gminfactor=100`` nor guesses on the legs' nets at their code-0 levels made it
faster. Source stepping ahead of gmin stepping cut
that deck from 84 to 61 s but slowed an mc sample at ss_lv_cold from 45 to 64 s and moved its zin by 0.17 %.
With guesses at the revision-3 levels on the eight blocks, the position bench's first pass at tt did not finish
within 16 minutes, against 6 minutes with the revision-2 guesses, so that bench keeps the latter.

The third change is in the position bench. Its second pass resets the circuit to set the spread event, and a
reset drops the saved vectors, so the spread event saved and read every net of the eight blocks. Since commit
2522e16 both lists are named again after the reset, which cut 43 s from the pass at tt with the same figures.

The tests of the guesses are listed in the following table.

==============================================================  ====================
Case                                                            Test
==============================================================  ====================
IN at 0.45 V and two inner nets read back as the new guesses    prime-1.1
a net 10 mV past either rail keeps the file's guesses           prime-1.2, 1.4
the same net 10 mV inside the rail sets them                    prime-1.3, 1.5
a net that the cell lacks voids the run                         prime-1.6
a guess on a net that the cell lacks voids the run              prime-1.7
the prime's point by gmin stepping, the next by plain Newton    prime-1.8
the landed files agree on the 20 guessed nets                   guess-1.1
a missing or an extra parameter                                 guess-1.2, 1.3
a prime without its list, a missing guesses file                guess-1.4, 1.5
the primed decks stop on a stand-in that lacks a guessed net    rail-3.1
==============================================================  ====================

The core time of each bench on the extracted revision-3 block is listed in the following table, measured as in
section 8.3. It comes from the sign-off step of ``.ci/run`` on a clean clone of commit 2cb2f6c on 2 cores
(``taskset -c 0,1``, empty HOME). The mc row gives the mean of the 40 samples at each corner. The last column is
the sum from the same step on a clean clone of commit c7e2224, before the three changes.

========  =====  ==========  =========  ==========  =========  ======  =======
Bench     tt     ss_lv_cold  ss_lv_hot  ff_hv_cold  ff_hv_hot  Sum     c7e2224
========  =====  ==========  =========  ==========  =========  ======  =======
zin       27     39          38         39          30         174     212
ac        75     65          37         55          32         264     177
gain      49     40          15         33          10         146     204
noise     95     111         126        121         103        556     1814
idd       13     25          23         21          11         93      98
loop      418    351         188        275         196        1428    1245
startup   41     39          39         43          45         206     93
pulse     103    66          68         64          49         350     235
psrr      21     32          30         33          23         141     204
mc        -      28.5        37.0       -           -          2620    2370
position  467    376         362        361         414        1981    1378
headroom  8      10          8          8           6          40      34
total                                                          7999    8064
========  =====  ==========  =========  ==========  =========  ======  =======

The steps of the same ``.ci/run`` are listed in the following table. The whole run took 4702 s, so it misses
the 60 minutes (pending row ci:time).

=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Step     install  home  netlist  benches  fresh  tables  layout  test  signoff  predict  netnoise  pending  total
=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Time, s  3        0     1        2        0      183     5       194   4197     117      0         0        4702
=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====

The run at c7e2224 took about 4350 s, with 91 s for the tables step, 128 s for the tests and 4120 s for sign-off.
The tables step runs the same commands in both runs, and it took 183 s here and 143 s in a run at commit 2522e16
an hour earlier, so this machine ran up to two times slower during the run at 2cb2f6c, and the two sums compare
only roughly. Within the run, the noise bench fell to a third of its earlier time, while the mc, position and
loop benches, which hold most of the AC points and the transients, take 6029 of the 7999 core-seconds.

Every row's worst figure in this run equals that of ``make signoff`` at commit 1e51a02 (section 5) to the printed
digits, except dnl. It reads -0.050 LSB at ff_hv_cold, against -0.011 LSB there. At ff_hv_cold the last five of
the 15 steps alternate in sign with 0.013 to 0.050 LSB, and at ss_lv_cold the last three with 0.020 to 0.041 LSB.
The same deck at ff_hv_cold gives at most 0.008 LSB in those steps with ``reltol=1e-5`` or on the sparse
solver, and 0.050 LSB again on KLU at the default tolerance (ngspice on the deck and extracted netlist of this
run). At tt the sparse solver's dnl lies within 0.0002 LSB of the one at ``reltol=1e-5`` and KLU's within
0.0023 LSB. The step is therefore the convergence error of KLU's gmin-stepped points, not the circuit's, and the
gain deck moved to the sparse solver in commit a26f20d (section 8.6). A ``make signoff`` run at commit 17c960f
gave delay_spread 0.0295 ns at ss_lv_hot, against 0.0272 ns at ff_hv_hot in this run, with the same figures for
the open rows.

8.6 Solver per deck
-------------------

The CI run at commit 882015a failed after 1694 s. In its sign-off step (1404 s on the CI's host) the ac deck
at tt printed ``Error: -4.44781e+154, 2 out of range for ^``, so the bw and peaking rows had no value at tt. The
deck ran on KLU, where a plain Newton run that fails can leave a net near 1e154 V. The res_xhigh_po model
squares that voltage, the square overflows, and ngspice prints the error, which voids the run. The same deck had
converged on this machine in the clean-clone run at commit 2cb2f6c (section 8.5), so whether a failed plain run
reaches the overflow depends on the host, as the false solutions of the same model do (section 7).

Commit a26f20d took every plain Newton run off KLU. The prime went straight to dynamic gmin stepping, and the gain,
mc and loop decks joined the zin, idd, psrr and noise decks on the sparse solver. The ac, pulse and position decks
stayed on KLU and started every point by dynamic gmin stepping (op_gmin_first), because an AC point or a time step
of the extracted block costs about half as much there. The split came from the following runs on the decks and
extracted netlists of the clean-clone run at commit 2cb2f6c, eight at a time on this machine. The logs of these
runs were lost in a reset of the machine and are not in the repository, so only the times and the largest
differences remain.

==========================================  ===============  ===============  ======
Deck                                        KLU, plain, s    KLU, gmin, s     Sparse
==========================================  ===============  ===============  ======
ac at tt                                    -                58               131
ac at ss_lv_cold                            -                92               142
gain at ff_hv_cold                          -                75               57
gain at ss_lv_cold                          -                86               36
mc, sample 1 at ss_lv_cold                  33               69               57
loop at tt, regulation loop                 216              312              235
loop at tt, servo loop                      259              308              228
==========================================  ===============  ===============  ======

On the chosen solver the ac deck gave bw within 0.01 % and peaking within 0.13 % (0.3387 against 0.3392 dB at
ss_lv_cold, code 0) of KLU with plain Newton first. The mc sample gave zin, bw and both phase margins within
0.031 % and its dnl steps within 1.1 %, and the loop decks gave every phase margin within 0.004 %. The gain deck
with every point by gmin stepping took 264 s at ff_hv_cold on the sparse solver, so it keeps plain Newton after
the prime.

The clean-clone run of ``.ci/run`` at commit ae8552b on 2 cores of this machine (``taskset -c 0,1``, empty
HOME) ended with exit 0 after 3141 s and ``SIGNOFF OPEN``, with zin, noise, mc_yield and out_quiescent open as in
``signoff/pending``. Every row's worst figure equals section 5 to the printed digits. dnl reads -0.0113 LSB at
ff_hv_cold on the sparse solver, against -0.050 LSB on KLU at commit 2cb2f6c, and mc_stability reads 54.344
deg (ss_lv_hot, sample 23). In that run's logs, dynamic gmin stepping ran only at the prime of each sparse
deck and mc sample, so no plain Newton run failed there. Three gmin-stepped points on KLU lay off the rails and
were mended by the check's later attempts in the same run. These were ac at tt, code 9, and pulse at tt, code
9, both by source stepping, and pulse at ff_hv_cold, code 7, by source stepping after spice3 gmin stepping had
left the net off the rails (pending row design:op:res-xhigh-solutions).

The core time of each bench in that run is listed in the following table, measured as in section 8.3. The mc
row gives the mean of the 40 samples at each corner.

========  =====  ==========  =========  ==========  =========  ====
Bench     tt     ss_lv_cold  ss_lv_hot  ff_hv_cold  ff_hv_hot  Sum
========  =====  ==========  =========  ==========  =========  ====
zin       18     23          17         18          16         92
ac        20     22          23         26          22         112
gain      16     16          16         13          12         72
noise     56     56          54         61          62         288
idd       10     10          11         11          12         54
loop      201    205         225        219         198        1048
startup   27     30          23         28          30         137
pulse     54     51          38         49          42         234
psrr      20     17          16         18          23         94
mc        -      29.1        27.2       -           -          2255
position  245    368         245        259         245        1362
headroom  5      5           5          6           5          25
total                                                          5773
========  =====  ==========  =========  ==========  =========  ====

The steps of the same run are listed in the following table.

=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Step     install  home  netlist  benches  fresh  tables  layout  test  signoff  predict  netnoise  pending  total
=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Time, s  2        0     0        1        0      66      2       93    2934     43       0         0        3141
=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====

The run stays within 60 minutes but not within the 50 minutes that the bench-cost issue sets, so the pending row
ci:time stays. The tables step ran the same commands in 66 s here and in 183 s at commit 2cb2f6c, so the
machine's speed still sets most of the difference from section 8.5.

The mc, position and loop benches take 4665 of the 5773 core-seconds. Copies of their decks from this run, with
the analyses cut short, show how much of that fewer analysis points can remove. They were run on this machine,
two to four at a time, and are listed in the following table.

=========================================  =======  ======================================  =========
Deck                                       Whole    Cut short                               Cut, s
=========================================  =======  ======================================  =========
mc, sample 1 at ss_lv_cold                 30.8     every sweep at one point                17.5
loop at tt, regulation loop                86.8     every sweep at one point                31.4
position at tt                             363      both transients stopped at 1 ns         244.5
=========================================  =======  ======================================  =========

The set-up and the 22 operating points of an mc sample thus take 57 % of it, and only the loop deck is dominated
by its AC points. The position deck spends most of its time reading the netlist. ngspice's ``rusage`` on the copy
cut short gives 127 s for the subcircuit and parameter expansion of the eight extracted blocks, 13 s for the
first pass, and 81 s for the second, 66 s of which repeated the expansion after the reset that the spread
event's parameters needed. The expansion grows with the square of the deck. The block alone with its corner
header took 1.5 s for one instance, 6.0 s for two and 29.9 s for four. The position deck with the revision-3
guesses of ``cace/op_guesses.spice`` on all eight blocks took 227.6 s cut short. On the sparse solver it was
stopped unfinished after about 280 s, already longer than on KLU. Neither change was taken.

Since commit 65bbcf4 the spread event switches its sources by alter and needs no reset. Three sources for inputs
3, 4 and 5 at first (0.5, 1 and 0.5 of the peak) start at m = 0, and the second pass sets the eight single
pulses to m = 0 and these to 1 and moves the gate sources to code 15, as the mc deck does. On the copy of the
deck at tt the eight errors and the headroom are unchanged to the printed digits and the centroid error reads
9.62049 against 9.62066 % of pitch, in 265 s against 323 s, two runs at a time. A first form that read the
spread from a source voltage inside the pulse expressions slowed the transient on the extracted block by more
than ten times (300 ns unfinished after 7 minutes against 11.5 s) and was dropped. The stand-in tests of the
position bench (``tests/position.test``) pass with both forms, and the default stand-in gives the figures of the
earlier deck to the printed digits.

The clean-clone run of ``.ci/run`` at commit 33bc0bb, which changed only documents after ae8552b, failed on this
machine. In the ac deck at tt, code 11, dynamic gmin stepping on KLU printed ``Error: -4.44781e+154, 2 out of range
for ^``. ngspice went on by true gmin stepping and printed every figure, but the error voids the run, so the bw and
peaking rows had no value at tt. Gmin stepping first on KLU therefore does not prevent the overflow. The bench
sources were those of the passing run at ae8552b, and the layouts of the two runs hold the same shapes, but the
extracted netlists differ. Both have 6800 resistors with the same total, while the device terminals tap other
subnodes of the supply and input nets and the capacitors merge into 2098 or 2085 elements, so each run's extraction
gives the solver a slightly different circuit. Between the runs at ae8552b and 1a053d9 the figures of the decks
that did not change moved by at most 0.04 %. Since commit 1a053d9 the ac, pulse and headroom decks run on the
sparse solver as well. The solver and first attempt of each deck are listed in the following table.

=================================================  =======  ==============================================
Deck                                               Solver   First attempt at each point
=================================================  =======  ==============================================
prime (cace/op_prime.spice)                        as deck  dynamic gmin stepping
zin, idd, psrr, noise, gain, mc, loop, ac, pulse   sparse   plain Newton from the primed guesses
headroom                                           sparse   dynamic gmin stepping at both points
position                                           KLU      dynamic gmin stepping (op_gmin_first)
startup                                            KLU      no operating point, every node from 0 V (uic)
=================================================  =======  ==============================================

Copies of the decks of the run at 33bc0bb were run at tt, four at a time on this machine, on both solvers. The ac
deck took 59 s against 36 s, with bw within 0.010 % and peaking within 0.001 %. The pulse deck took 105 s against
40 s, with the pulse gain within 0.004 points and the delays within 0.13 ps. The headroom deck at ss_lv_cold gives
the same least margin on both solvers. These copies, like those of the cut-short table above, ran without the
sign-off's start-up file, so ngspice read them without its HSPICE compatibility mode (``hsa``). Their bw differs
from the sign-off's by 0.004 % and their pulse gain by 0.0005 points, and the headroom deck's least margin reads
0.0893 V against the sign-off's 0.0843 V, through a leg node (P3) that sits 6 mV lower. The comparisons between
solvers and between deck versions were each made within one setting. The position deck keeps KLU and gmin
stepping at its two points per corner, where the same overflow remains possible (pending row
design:op:res-xhigh-solutions).

The clean-clone run of ``.ci/run`` at commit 1a053d9 on 2 cores of this machine (``taskset -c 0,1``, empty HOME)
ended with exit 0 after 3034 s and ``SIGNOFF OPEN``, with the same four rows open. Every row's worst figure equals
that of the run at ae8552b to the printed digits, with delay_spread at 0.027212 ns against 0.027219 ns. Against
that run, the pulse gain at tt moved by up to 0.0044 points on the sparse solver (-0.3228 against -0.3272 %) and
the position errors by at most 0.0093 %. No run reached the overflow. On the sparse solver no point after the prime
needed gmin stepping, apart from the headroom deck's two points, which start by it. The core time of each bench is
listed in the following table, measured as in section 8.3, with the sum of the run at ae8552b beside it.

========  =====  ==========  =========  ==========  =========  ====  =======
Bench     tt     ss_lv_cold  ss_lv_hot  ff_hv_cold  ff_hv_hot  Sum   ae8552b
========  =====  ==========  =========  ==========  =========  ====  =======
zin       17     20          20         21          25         103   92
ac        60     55          63         60          45         282   112
gain      13     16          16         15          12         73    72
noise     65     63          61         58          56         303   288
idd       11     12          9          12          9          51    54
loop      168    165         163        167         177        839   1048
startup   23     21          24         24          18         109   137
pulse     107    104         99         110         114        535   234
psrr      18     18          18         22          17         93    94
mc        -      21.9        22.4       -           -          1772  2255
position  293    245         255        270         246        1309  1362
headroom  14     19          14         8           8          63    25
total                                                          5532  5773
========  =====  ==========  =========  ==========  =========  ====  =======

The ac, pulse and headroom decks cost 509 core-seconds more on the sparse solver, while the mc and loop decks,
which did not change, ran 692 core-seconds faster than in the run at ae8552b, so this machine's speed moved by
20 to 25 % between the two runs. The steps of the run are listed in the following table.

=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Step     install  home  netlist  benches  fresh  tables  layout  test  signoff  predict  netnoise  pending  total
=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Time, s  3        0     0        0        0      64      2       91    2842     32       0         0        3034
=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====

The run misses the 50 minutes by 34 s. A clean-clone run at commit 86c197c, which changed only documents, took
2854 s on the same 2 cores (tables 73 s, tests 90 s, sign-off 2651 s, predict 34 s) with every row's worst
figure as at 1a053d9. Its benches took 5124 core-seconds, with the pulse deck at 380 against 535 and the position
deck at 1216 against 1309. The margin of 146 s under the 50 minutes is smaller than the spread between the two
runs of the same benches, so the pending row ci:time stays with both figures.

A clean-clone run at commit 35470c8, which changed only documents, the descriptions of the bench conditions and
the text of the datasheet generator, passed with exit 0 and every row's worst figure as at 1a053d9 to the printed
digits (its table.md), but took 4052 s on the same 2 cores, over the 60 minutes. Its steps are listed in the
following table.

=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Step     install  home  netlist  benches  fresh  tables  layout  test  signoff  predict  netnoise  pending  total
=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====
Time, s  2        0     0        1        0      105     3       157   3723     61       0         0        4052
=======  =======  ====  =======  =======  =====  ======  ======  ====  =======  =======  ========  =======  =====

The tables step runs the same commands in every run and took 105 s against 64 and 73 s, and the sign-off step
took 1.3 to 1.4 times as long as in the two runs before, so this machine ran slower in this run than in those,
and on it the CI missed the 60 minutes. The next clean-clone run, at commit c7d6829, which changed only this
section and the pending row, passed with the same table.md in 3580 s (tables 107 s, tests 169 s, sign-off 3248 s,
predict 48 s), 20 s under the 60 minutes. The pending row ci:time names both runs.
