=====================================
gm/ID sizing tool
=====================================

1 Tool
======

The sizing tool is a set of tclsh 8.6 scripts under ``sizing/``. It sweeps the kit's devices in ngspice into
gm/ID tables, looks points up in those tables, sizes a schematic from a spec file, predicts the landed block's
small-signal figures and computes the network-noise error of the reference document. Its parts are listed in
the following table.

===================  ===========================  ==================================================================
File                 Command                      Function
===================  ===========================  ==================================================================
``sweep.tcl``        ``make tables``              ngspice sweeps into ``build/tables/*.tsv``
``tables/*.tsv``     ``make tables-update``       committed tables (generated), compared with the rebuilt ones in sign-off
``lookup.tcl``       (library)                    interpolation in gm/ID, ID/W or VGS, L, VDS and VSB
``size.tcl``         ``make size SPEC=NAME``      W, L and nf from ``sizing/specs/NAME.tcl`` into the xschem schematic
``linear.tcl``       (library)                    complex nodal solver for the block model
``predict.tcl``      ``make predict``             acceptance B against ngspice and the last sign-off run
``netnoise.tcl``     ``make network-noise``       acceptance A, the network-noise error of the reference document
===================  ===========================  ==================================================================

2 Tables
========

One ngspice 45 run per device and corner sweeps each tabled device at W = 5 um, nf = 1, with the kit's
``libs.tech/combined/sky130.lib.spice``, ``.option wnflag=1`` and one thread per run. The runs share the cores
(``JOBS``, default the core count). The devices and their grids are listed in the following table.

=============  ========================================  ==================  ==================
Device         L (um)                                    VGS (V)             VSB (V)
=============  ========================================  ==================  ==================
nfet_01v8_lvt  0.35, 0.5, 0.75, 1, 2, 4                  0 to 1.65           0, 0.3, 0.6
pfet_01v8_lvt  0.35, 0.5, 0.75, 1, 2, 4                  0 to 1.65           0, 0.3, 0.6
nfet_01v8      0.15, 0.25, 0.35, 0.5, 0.75, 1, 2, 4      0 to 1.65           0, 0.3, 0.6
nfet_05v0_nvt  0.9, 1, 2, 4                              -0.4 to 1.65        0, 0.3, 0.6, 0.9
pfet_01v8      0.15, 0.25, 0.35, 0.5, 0.75, 1, 2, 4      0 to 1.65           0, 0.3, 0.6
=============  ========================================  ==================  ==================

Every device is swept in 25 mV steps of VGS at VDS of 0.05, 0.1, 0.2, 0.4, 0.75 and 1.2 V, at tt 27 C, ss -40 C,
ss 85 C, ff -40 C and ff 85 C. A device's own VGS span and VSB points are set in the ``devices`` list of
``sweep.tcl``. The plan's grid has VSB of 0 and 0.3 V only. The point at 0.6 V was added because the landed
block runs M1 at 0.31 V, the cascodes at 0.32 to 0.36 V, the booster pair at 0.55 V and the level-shifting
follower at 0.58 V at tt, and a lookup outside the grid is an error.

nfet_05v0_nvt is the native 5 V NMOS for the common-gate device M1, whose source sits at IN (0.35 to 0.65 V)
with the body at VSS. Its VSB axis therefore reaches 0.9 V. Its VGS axis starts at -0.4 V because the device
conducts below VGS = 0 at the fast hot corner. At ff 85 C, L 0.9 um, VDS 0.4 V and VSB 0 its VTH is -0.091 V,
and 20 nA/um needs a VGS of -0.09 V (``lookup::at`` on the ff_85 table of commit f6b2677). The VGS of the 5 um
device at L 0.9 um, VDS 0.4 V and VSB 0.6 V is listed in the following table (test lookup-7.9 of
``tests/lookup.test``, commit f6b2677).

=========  ==========  ===========
Corner     10 uA       100 uA
=========  ==========  ===========
ss -40 C   0.398 V     0.705 V
ff 85 C    0.246 V     0.690 V
=========  ==========  ===========

Each row holds ID/W, gm/ID, gm/gds, gmb/ID, fT = gm/(2 pi Cgg), VTH, VDSAT, the capacitances per um of width and
the input-referred noise densities. Voltages are magnitudes (VSG, VSD and VBS for PMOS), except that the vgs and
vth columns of nfet_05v0_nvt carry their sign. VTH is written as ngspice reports it, in the device's own sense,
which is a magnitude for every enhancement device. BSIM4 reports its intrinsic capacitances without the
overlaps, so the sweep adds CGSO, CGDO and CGBO to Cgg, Cgs, Cgd and Cdd. Without them the table's fT read
11.4 % above the unity current-gain frequency of an AC run. The kit's devices carry no junction area here
(ad = as = 0), so the tables hold no junction capacitance. The noise columns are the thermal drain-current noise
and the flicker noise at 1 kHz, each over gm, for the 5 um device. They scale with sqrt(5 um / W) at the same
current density.

The thermal noise of nfet_05v0_nvt (BSIM4 tnoimod 1) falls through zero in strong inversion at low VDS, at VGS
above 1.2 V and VDS up to 0.2 V for L 0.9 and 1 um. The table holds nan in vn_th at those points, and its header
counts them (221 rows at ff -40 C, 151 at ss -40 C and 1 at tt 27 C). A negative flicker noise still fails the
sweep.

The tables are checked against second simulations, as listed in the following table (``tests/tables.test``).

=====================================================================  ==========================  ================================
Check                                                                  Table                       Second simulation
=====================================================================  ==========================  ================================
ID and gm/ID, nfet_01v8_lvt tt, L 1, VGS 0.6, VDS 0.4                  1.1663e-05 A, 13.171 1/V    op: 1.166302e-05 A, 13.171 1/V
fT, nfet_01v8_lvt tt, L 0.5, VGS 0.9, VDS 0.75                         8.600 GHz                   AC run, abs(id/ig) = 1: 9.17 GHz
ID and gm/ID, nfet_05v0_nvt ff_85, L 0.9, VGS -0.1, VDS 0.4, VSB 0.3   1.9491e-08 A, 24.265 1/V    op: 1.949084e-08 A, 24.265 1/V
ID and gm/ID, pfet_01v8 ss_m40, L 0.5, VSG 1.2, VSD 0.4, VBS 0.3       1.6177e-06 A, 20.114 1/V    op: 1.617700e-06 A, 20.114 1/V
=====================================================================  ==========================  ================================

The op checks allow 0.5 % for nfet_01v8_lvt and 1 % for the other two, and the fT check allows 10 %, which a
factor of 2 or a missing capacitance fails. The op runs of nfet_05v0_nvt and pfet_01v8 (tests tables-2.3 and
tables-2.4, commit f6b2677) place the source away from ground, at 0.3 V above a grounded body and at 1.5 V
under a body at 1.8 V, unlike the sweep, which grounds the source.

A multi-finger device of the drawn netlist carries its fingers' current with ``wnflag=1``
(``tests/wnflag.test``: nfet_01v8 W = 5 um, nf = 4, L = 2 um carries 5.943 uA as four 1.25 um fingers do,
against 4.505 uA without the option in ngspice's default mode). The project's runs also set ``ngbehavior=hsa``, under which ngspice already bins each
finger, so the option changes no figure there and protects plain ngspice runs.

The tables are generated files. ``make tables`` rebuilds them in CI, and sign-off compares them with the
committed copies (``[[rebuilt]]``). ``make tables-update`` copies a new build over the committed copies. The
build times on cores of this machine are listed in the following table (``JOBS=N taskset -c CORES tclsh
sizing/sweep.tcl``, the command of ``make tables``, two to four runs each while other jobs ran on the
remaining cores).

=======================  ==========  ===============  ===============
Commit                   Tables      2 cores, 2 jobs  3 cores, 3 jobs
=======================  ==========  ===============  ===============
b4712e8                  15          53 to 65 s       38 to 56 s
f6b2677                  25          89 to 105 s      70 to 83 s
=======================  ==========  ===============  ===============

The two new devices add 88080 rows to the 120600 of the three earlier ones, so the build takes about 1.7
times as long.

3 Lookup
========

``lookup::at TABLE -l L -vds VDS -vsb VSB -by QUANTITY VALUE`` returns every column at a point given by gm/ID,
ID/W or VGS. On each of the up to eight neighbouring grid curves the VGS of the asked value is found by linear
interpolation, and the columns there are blended linearly in L, VDS and VSB. gm/ID is read on the side above
its peak and ID/W where it rises. A point outside the grid or beyond the range a curve reaches is an error that
names the quantity and the edge (for example "VSB 0.65 V is above the grid's greatest VSB 0.6 V").

4 Sizing
========

``make size SPEC=NAME`` reads ``sizing/specs/NAME.tcl`` in a safe interpreter that knows the commands
``schematic`` and ``device``. Each device gives its type, role, corner, L, VDS, VSB, gm/ID or ID/W, and ID or gm.
The width is ID over ID/W at the corner's table. It is split into the fewest fingers of at most 8.0 um (the
layout generator's widest finger), and the finger is rounded to 0.01 um. xschem 3.4 writes the values into a
copy of the schematic through ``xschem setprop``. The copy replaces the schematic only when the W, L and nf lines
of the named instances are the only lines that changed. Note that xschem in batch mode saves nothing unless
``set_modify 1`` is called after setprop, and exits 0 after a script error, so the script writes its status to
a file that the tool reads. The spec file format is given in ``sizing/specs/README.md``.

The landed block was sized from ngspice probes before the tool existed, and no spec for it is written yet
(pending row ``statement:tool:spec-anode_preamp``).

5 Prediction (acceptance B)
===========================

``make predict`` runs the operating point of ``netlist/anode_preamp.spice`` at tt for every code, with the
benches' sources. For each MOSFET it looks up the table at the device's own L, VDS, VSB and ID/W and takes gm,
gds, gmb and the capacitances from there. It compares the tool's gm with ngspice's. The block model puts every
device into a nodal network with the bench conditions, adds the wiring capacitance of the extracted netlist
lumped between schematic nets, and solves for zin at 10 MHz, the current gain at 1 kHz and the first -3 dB
point with 10 pF at IN. Devices outside the tables (off, in triode below 0.05 V, longer than 4 um or of a model
with no table) enter the model with ngspice's own values and are listed. The res_xhigh_po resistors enter with
the kit's nominal 2000 ohm/sq. The tool's figures are shown beside the schematic benches (``tests/run_bench.tcl``)
and judged against the tt figures of the last sign-off run (``build/signoff/anode_preamp/spec/values.csv``).

The results are listed in the following tables (``make predict`` in ``.ci/run`` on a clean clone of commit
7e3aa97, against ``signoff run signoff/anode_preamp.toml`` of the same run). The tool's gm of the 32 tabled
devices that conduct at tt (code 15) is listed in the first table by group.

========================================  ==============  =========  =====================
Devices                                   Table           Finger     gm tool / ngspice
========================================  ==============  =========  =====================
M1, NR, NX, PA, PR, SF                    both lvt        5 um       0.988 to 1.003
MT, MF, PI, PB, P0 to P3                  pfet_01v8_lvt   2 um       1.016 to 1.021
MP1, MP2, MVC                             pfet_01v8_lvt   1 to 2 um  1.029 to 1.088
CI, CB, C0 to C3 (cascodes)               pfet_01v8_lvt   2 um       1.069 to 1.072
MN1, MN2, NVC                             nfet_01v8       2 um       1.034 to 1.053
MB, KB, K0 to K3                          nfet_01v8       1.25 um    1.072 to 1.084
========================================  ==============  =========  =====================

The devices drawn at the table's 5 um finger agree within 1.2 %. Outside the cascodes the ratio grows as the
finger narrows, as the kit bins its models in W and the table device is 5 um wide. The cascodes, at VSB of 0.32
to 0.36 V between two VSB points of the grid, read about 5 % above the other 2 um PMOS devices. The block figures are listed in
the following table, over the 16 codes.

==================  ==============  ==============  ==============  =========================  ==========
Figure              Tool            Schematic       Sign-off        Tool / sign-off            State
==================  ==============  ==============  ==============  =========================  ==========
zin at 10 MHz       99.8 to 99.9    88.4            122.7 to 136.1  0.733 to 0.814             missed
DC gain             0.5146..1.4795  0.5110..1.4692  0.5118..1.4733  1.004 to 1.005             within
bandwidth (MHz)     115.8 to 116.2  145.4 to 146.1  104.5 to 104.6  1.108 to 1.111             within
==================  ==============  ==============  ==============  =========================  ==========

zin misses at 13 of the 16 codes (pending row ``statement:accept-b:zin``). The model shorts the wire resistance
of the extracted netlist, and the shared VDD wiring adds 21 to 34 ohm to the extracted block's zin at tt (design
notes, section 5). Against the schematic run the tool reads zin 13 % high and the bandwidth 20 % low, because it
carries the extracted wiring capacitance that the schematic lacks. Seven devices that conduct at tt lie outside
the tables and enter the model with ngspice's values: MSA (L 20 um), MSB and the cancel switches TB and T0 to T3
(VDS of 5 to 17 mV). The 17 pfet_01v8 devices had no table at that commit (pending row
``statement:accept-b:grid``). Since commit f6b2677 pfet_01v8 and nfet_05v0_nvt have tables, and ``make predict``
judges devices of both models from them (``tests/predict.test``, predict-7.1 to 7.4). The figures above predate
those tables.

6 Network noise (acceptance A)
==============================

``make network-noise`` implements the thermal-noise error of the charge-division network from the reference
document ("ASIC front-end for Position Sensitive SiPM and Vacuum PMT with gain adjustment and depth of
interaction measurement", Impact Position Calculation), with n = 8, the horizontal chains at R/10, Vchmax =
2.6 V, a 150 MHz bandwidth and T = 300 K. The document does not print its factor K, so the tool back-solves the K
that gives the printed 2.5E-4 at 6.6 kohm and applies it at 1 kohm. The pitch is 2/(n + 1) in X. The results are
listed in the following table (``make network-noise``, commit 7e3aa97).

=========  ========  ==========  ==========  =======  =============  =================
R (kohm)   K         dX          printed     ratio    dX (% pitch)   printed (% pitch)
=========  ========  ==========  ==========  =======  =============  =================
6.6        1.7023    2.500E-04   2.5E-4      1.000    0.1125         0.12
1.0        1.7023    9.731E-05   1E-4        0.973    0.0438         0.04
=========  ========  ==========  ==========  =======  =============  =================

The 6.6 kohm row reproduces its printed value by construction, and the 1 kohm row is the check. It lies 2.7 %
below the printed 1E-4, which the document rounds to one digit. The result is reported and gates nothing.
