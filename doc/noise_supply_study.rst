=====================================
anode_preamp: noise and supply study
=====================================

1 Result
========

The question of the statement of work is how low the input-referred noise of the anode preamplifier goes with
a supply current of at most 300 uA at 1.35 V. The noise row is judged at ss_lv_hot and code 0, by both
definitions of the noise bench, and the supply row at ff_hv_hot and code 15, with the output legs and the cancel
sinks counted.

With the devices of this kit, 100 nA and 300 uA cannot hold together at every corner. A booster of one
nfet_01v8_lvt device that alone draws 280 uA, with every other element ideal, gives 93.7 nA by the first
definition and 124.5 nA by the second at ss_lv_hot (section 3). Every other device of a working block adds to
that, and a block that meets the supply row at ff_hv_hot runs its booster at about 0.7 times the ff_hv_hot
current at ss_lv_hot, because the bias follows the resistor corner (section 4). The chosen design point is the
revision-3 block of section 5, whose booster load has its gate filter capacitor on IN (current reuse). Its
schematic gives 161.5 nA and 159.8 nA at ss_lv_hot and code 0, against 183.5 nA and 185.1 nA for revision 2
and 540 nA and 711 nA for the first cut. The sign-off figure of the extracted block is in section 6. The noise
row stays binding and unmet in ``signoff/pending`` with the four recorded attempts of section 7.

2 Method
========

Each figure names its command. The runs of sections 3 and 4 were made at commit 4a7c6de, which adds this file, and
those of revision 3 at commit 1e51a02. The noise bench is the
sign-off bench ``benches/noise.spice``. ``sim/noise_breakdown.tcl`` runs it, or a candidate deck of
``sim/study/``, at a corner of the locked limits file, with the corner's process, temperature and resistor and
capacitor models. It refers each device's output noise to the input by ngspice's own transfer and integrates it
from 1 kHz to 100 MHz (``-points 200`` sets 200 points per decade, because a peaked response makes the coarser
sweep of the bench differ from ngspice's total by more than the probe's 2 % check). A device's figure is the
square root of its share of the noise power, so the figures add in power. The noise of a voltage source at IN
is about 36 nA per nV/sqrt(Hz) over the band with 10 pF, so the booster's own noise voltage dominates.

3 Noise floor of one device
===========================

``sim/study/one_device_floor.spice`` holds a common-source booster (W = 900 um, L = 0.5 um) as the only noisy
element, with an ideal M1, load and sink. At 280 uA it gives the figures of the following table
(``tclsh sim/noise_breakdown.tcl -corner ss_lv_hot -deck sim/study/one_device_floor.spice``).

======================  ===========  ==============================================
Figure                  Value        Note
======================  ===========  ==============================================
inoise_total            93.7 nA      first definition of the noise bench
onoise / gain at 1 kHz  124.5 nA     second definition
======================  ===========  ==============================================

Earlier runs of a variant of this deck, made outside the project with a 600 um booster at 132 uA and a 900 um
booster at 200 uA, gave 121 nA and 103 nA by the first definition. In the 200 uA run the booster's gm was 4.0 mS,
its noise at 10 MHz corresponded to an excess noise factor of about 1.3, and its gate added 1.8 pF to the 10 pF
source, which raises the noise by the same ratio. The plan's budget
of 2.7 nV/sqrt(Hz) for all sources therefore needs more than the whole supply limit in the booster alone.

4 Levers of the plan
====================

The levers of the plan were tried in the order of their expected weight. Their outcome is listed in the
following table.

=================================  ===============================================================================
Lever                              Outcome
=================================  ===============================================================================
flat bias over the corners         The locked corners pair ss with high resistors and ff with low ones. A beta
                                   multiplier with res_xhigh_po gave 2.3, 3.4, 3.6, 3.6 and 5.5 uA at
                                   ss_lv_cold, ss_lv_hot, tt, ff_hv_cold and ff_hv_hot. A VGS over R reference
                                   (nfet_01v8 across res_xhigh_po) gave 1.1, 1.0, 1.3, 1.6 and 1.4 uA, flat
                                   over temperature but 1.4 times over the resistor corners, with its highest
                                   corner at ff_hv_cold. The landed beta multiplier with res_high_po gives 2.6,
                                   3.5, 3.6, 3.6 and 5.0 uA, so the noise corner runs at 0.70 of the supply
                                   corner's current.
bleed at D1                        Built (XBL, pfet_01v8_lvt, L = 2 um). The mirror rests at about 2 IREF, so the
                                   legs draw 10 to 16 uA at code 15 instead of 1.4375 times IQ. The bleed's VSD is
                                   the mirror diode's VSG, 0.22 V at ff_hv_hot (R15).
complementary booster              Not built. Its NMOS and PMOS gates both sit at IN, so VDD must hold
                                   VGS + VSG plus a tail. At ss_lv_cold that is 0.64 + 0.75 V, the whole 1.35 V.
low gm/ID sinks, bleed, load       Built for the load (gm/ID 8 at tt, L = 1 um), the bleed and the sinks (L = 4
                                   um). The load's gm/ID is bounded by its headroom at ss_lv_cold.
booster against M1                 M1 takes 47 uA and the booster 87 uA at tt. A larger share for the booster
                                   lowers the input impedance margin further at the ss corners.
bias line filters                  Added after attempt 2: RC filters (about 200 kohm and 0.85 pF) on the load,
                                   bleed and sink gate lines. With them and a larger booster, attempt 2 (281 nA)
                                   became attempt 3 (183 nA).
=================================  ===============================================================================

The stack of the plan's booster was read from the tables (``tclsh sim/study/stack.tcl``: booster and M1 at
gm/ID 20, load at gm/ID 8). VDD minus VGS of the booster, VGS of M1 with its source at IN, VSD,sat of the load
and 0.05 V leaves the margins of the following table.

============  ==========  ===========  ===========  ==========
Corner        VGS, B (V)  VGS, M1 (V)  VSD,sat (V)  Margin (V)
============  ==========  ===========  ===========  ==========
ss_lv_cold    0.640       0.752        0.190        -0.282
ss_lv_hot     0.457       0.577        0.190        +0.076
tt            0.538       0.647        0.191        +0.073
ff_hv_cold    0.591       0.699        0.194        +0.117
ff_hv_hot     0.408       0.516        0.192        +0.484
============  ==========  ===========  ===========  ==========

The landed block works at ss_lv_cold only because its booster current falls to about 78 uA there, which raises
gm/ID, and because M1 is wide (81 um), so the load keeps about 0.15 V. The cost is the input impedance at that
corner (section 6).

5 Design point
==============

The landed block is listed in ``doc/anode_preamp_design.rst``. Its schematic's noise at ss_lv_hot and code 0,
by device, is listed in the following table (``make noise-breakdown CORNER=ss_lv_hot CODE=0`` at commit
1e51a02), with revision 2 (the same command at commit 4a7c6de) beside it. Devices under 15 nA are left out of the
table, not out of the totals.

=======================  ============  ======================  ===========
Revision 3 device        nA            Revision 2 device       nA
=======================  ============  ======================  ===========
XB, booster              113.8         XB, booster             134.1
XL, booster load         61.0          XL, booster load        70.6
XMB, sink at IN          51.1          XMB, sink at IN         46.1
XM1                      36.0          XMN1, reference         42.1
XRZ, lead resistor       33.6          XM1                     39.3
XMN1, reference          29.1          XRZ, lead resistor      35.8
XKB, cancel sink         27.0          XKB, cancel sink        26.8
XPB, base leg            25.5          XPB, base leg           23.2
XBL, bleed               24.6          XBL, bleed              21.0
XNB, bleed bias          19.4          XMN2, XRS, XMP1         17.2 to 18.3
XPI, mirror input        15.6
total, inoise_total      161.5         total                   183.5
total, onoise / gain     159.8         total                   185.1
=======================  ============  ======================  ===========

The booster's and the load's shares fall by 15 % and 14 %. The reuse accounts for most of the fall: the same
block with FL returned to VDD gives 180.9 nA by the noise bench (section 8). MB carries 16 IREF against 13 IREF
in revision 2 and gives 11 % more. The D1 servo's devices (XDA, XDB, XDT, XDL and XDM) give under 2 nA each.

6 Extracted block
=================

The sign-off run on the extracted block at commit 1e51a02 gives the figures of ``doc/anode_preamp_design.rst``,
section 5. The noise row is missed at every corner, by most at ss_lv_hot (177.7 nA against 161.5 nA on the
schematic). At ss_lv_cold the second definition (onoise over the gain) reads 96.6 to 99.8 nA, under the row, and
the first up to 134.9 nA. No breakdown by device was run on the extracted block.

7 Recorded attempts at the noise row
====================================

The attempts are listed in the following table. Each is a whole input stage with real devices at ss_lv_hot and
code 0, and the first definition of the bench unless noted.

=======  ======================================================  ==========  ======================================
Attempt  Stage                                                   Noise       Run
=======  ======================================================  ==========  ======================================
1        stage of the plan, booster 150 uA, ideal bias            147.9 nA    ``tclsh sim/noise_breakdown.tcl
         (``sim/study/plan_stage.spice``); its stack fails at                 -corner ss_lv_hot -deck
         ss_lv_cold (section 4)                                               sim/study/plan_stage.spice``
2        whole block with the beta multiplier and unfiltered      281.1 nA    ``tclsh sim/noise_breakdown.tcl
         bias lines, booster 81 uA                                            -corner ss_lv_hot -code 0 -points 200
                                                                              -netlist sim/study/unfiltered.spice``
3        revision 2, filtered bias lines, booster 107 uA at       183.5 nA    ``make noise-breakdown
         ss_lv_hot, res_high_po reference                                     CORNER=ss_lv_hot CODE=0`` at
                                                                              4a7c6de
4        revision 3, native M1 and current reuse (FL on IN),      161.5 nA    ``make noise-breakdown
         booster 89 uA at ss_lv_hot (``tclsh                                  CORNER=ss_lv_hot CODE=0`` at
         sim/study/branch_currents.tcl`` at a43e9db), 177.7 nA                1e51a02; signoff run at 1e51a02
         after extraction
floor    one device with all 280 uA, everything else ideal        93.7 nA,    section 3
                                                                  124.5 nA
                                                                  (second)
=======  ======================================================  ==========  ======================================

The floor already misses the row by the second definition, and a block that works at every corner adds a load,
an input device, a sink, a mirror and a reference to it. The row is therefore out of reach with this kit's
devices at 1.35 V within 300 uA, and it stays binding and printed as unmet with its best figure.

8 Current reuse and the FL split
================================

FL, the booster load's gate filter capacitor, was returned to VDD, split in two halves between IN and VDD, and
put whole on IN. The noise, PSRR and zin figures of the three splits on the schematic are listed in the following
table, each the worst over the 16 codes (and both anode currents for zin) at its corner. They come from ``tclsh
sim/study/reuse_split.tcl`` at commit 1e51a02, which runs the sign-off benches on the three netlists.

=====  =========  ==========  =====  =========  ==========  =====  =========  ==========  =====
Split  Noise (nA)                    PSRR (dB)                     zin (ohm)
-----  ----------------------------  ----------------------------  ----------------------------
FL on  ss_lv_hot  ss_lv_cold  tt     ss_lv_hot  ss_lv_cold  tt     ss_lv_hot  ss_lv_cold  tt
=====  =========  ==========  =====  =========  ==========  =====  =========  ==========  =====
VDD    180.9      143.4       158.8  49.18      56.45       59.85  59.54      53.38       43.96
half   174.1      139.5       155.1  45.97      46.99       50.93  55.99      49.46       41.30
IN     163.4      133.3       148.8  40.88      40.68       43.08  51.12      44.63       37.81
=====  =========  ==========  =====  =========  ==========  =====  =========  ==========  =====

The block takes FL on IN, because zin is the row that binds at the low-voltage corners and the reuse lowers it
by 14 to 16 % against FL on VDD, with 6 to 10 % less noise. The cost is PSRR, which falls by 8 to 17 dB on the
schematic. The extracted block reads 37.8 dB at ss_lv_cold, under the 40 dB stretch row, which stays pending
(design:stretch:psrr). The half split keeps 46 dB or more on the schematic at 4 to 7 % more noise and about 10 %
more zin than FL on IN.

