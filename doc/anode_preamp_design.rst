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

The least margin (VDS less VDSAT) of M1, B, L, BL, PI, CI, MB, CB and C0 to C3, at rest and at the peak, is
the binding project row headroom, at least 0 V on the extracted block at every corner. A bound device with no
VDSAT from the tables leaves the row without a figure, so the row fails.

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
formed. The sweep has 10 points a decade, and the phase margin at codes 0 and 15 comes from Tian's two
injections as in the loop bench (section 8.2). The mc bench judges zin at rest only. The limits that ok is judged against are written into the deck by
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
prints failed. Since commit 0b4327f every bench runs this check (section 8), and res_high_po filters would
remove the cause at 10 nA more noise (pending row design:op:res-xhigh-solutions).

Sign-off runs on the KLU solver, which made the benches three to five times faster with the same figures. The
noise deck keeps the sparse solver, because ngspice runs ``.noise`` on it only.

8 Operating-point check and bench cost
======================================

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
a first solution off the rails that the second attempt mends        rail-2.1 (gain, zin and pulse)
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
