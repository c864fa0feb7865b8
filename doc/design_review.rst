==========================
Design review: case table
==========================

1 Findings of the plan review
=============================

Every finding of the plan's review is listed in the following table with its failing case, its severity, the
fix taken in the block, and the test or sign-off run that covers it. A finding whose covering part is not built
yet names its row in ``signoff/pending``. Figures are from the sign-off run at commit 4a7c6de, and those of the
mc, psrr and position benches from the sign-off step of ``.ci/run`` at commit 192c20c. Where revision 3 changed a
row's figure, the cell adds it from ``make signoff`` at commit 1e51a02.

=====  ==========================================  ========  ==============================================  ==========================================
Id     Failing case                                Severity  Fix                                             Covered by
=====  ==========================================  ========  ==============================================  ==========================================
R1     ss, 1.35 V, -40 C: a single PMOS stage      high      revision 2 drives the gate of M1 from a one-    headroom bench (sim/headroom.spice with
       cannot lift the gate of M1 to 0.96 to 1.05            device NMOS booster; its load keeps 0.155 V at  sim/headroom.tcl) at ss_lv_cold; zin row
       V, so zin rises to about 1 kohm                       ss_lv_cold, at the edge of saturation (R12)     at every corner (unmet at ss_lv_cold,
                                                                                                             pending); revision 3: headroom row met
                                                                                                             (least margin 0.084 V); zin unmet at
                                                                                                             ss_lv_hot (69.1 ohm), ss_lv_cold and tt,
                                                                                                             pending
R2     10 pF at IN: the loop peaks, and an AC      high      series RZ (res_high_po) and CZ at the booster   loop bench (Tian's two injections, every
       magnitude cannot tell a stable pair of                output X give a zero below the crossover;       code, both anode currents), stability row
       poles from an unstable one                            phase margin is a binding row at rest and at    (44.5 deg, pending); mc bench, codes 0 and
                                                             the 20 uA peak                                  15 in 80 samples (least 45.5 deg, met);
                                                                                                             revision 3: stability 55.9 deg at
                                                                                                             ss_lv_hot and mc_stability 54.3 deg, met
R3     ss, 85 C, code 0: the pair's noise is 4.9   high      the noise bench prints both definitions under   noise bench, noise row (unmet, out of
       nV/sqrt(Hz), over the budget                          in_rms_na and both are judged; revision 2 has   reach, pending);
                                                             one noisy booster device                        doc/noise_supply_study.rst with its
                                                                                                             attempts; revision 3: 177.7 nA, attempt 4
R4     ff, 1.65 V, 85 C: the reference's spread    high      bias currents sized for the ff_hv_hot current;  idd bench, idd row at every code and
       pushes the supply current over 300 uA                 the beta multiplier takes res_high_po (2.6 to   corner (286 uA at ff_hv_hot); revision 3:
                                                             5.0 uA over the corners)                        288.0 uA, met
R5     ss_lv_cold: start-up compared with the DC   high      transient from 0 V with uic, fixed windows      startup bench (1 us and 1 ms ramps); the
       point of the same solver always passes                (V(IN) 0.20 to 0.70 V, I(VDD) above a floor)    start-up fault entry is pending
R6     ss, -40 C: the table grid misses VDS of     medium    VDS from 0.05 V, one table per process and      tests/lookup.test (a point just past and
       0.17 V and the corner temperatures                    temperature of the corners (15 tables), VSB 0,  just inside each edge of L, VDS, VSB, VGS,
                                                             0.3 and 0.6 V; a lookup outside the grid is an  gm/ID and ID/W), the tables rebuilt and
                                                             error that names the quantity and edge          compared in every sign-off run
R7     samples failing at one corner each pass a   medium    limit 0.975 at each of the two corners, in the  mc bench, 40 samples at each corner,
       mean over both corners                                locked mc_yield row                             judged per corner (0 of 40 at both, zin,
                                                                                                             pending); tests mc-1.1 to mc-2.8; revision
                                                                                                             3: 3 and 0 of 40, pending
R8     G = 1 with 100 uA/V from VDD: the plan's    medium    psrr = 20 log10(abs(G) / (abs(I(OUT)/V(VDD)) *  test psrr-1.1 (the case gives 20 dB),
       PSRR formula gave 140 dB                              1 kohm)) at 1 MHz, every code                   psrr-1.2 (just past 40 dB), psrr row (40.1
                                                                                                             dB at ss_lv_cold, met); revision 3: 37.8
                                                                                                             dB at ss_lv_cold, missed (stretch),
                                                                                                             pending (R21)
R9     ss_lv_cold, code 8: a standard-VT gate      medium    legs switched at their cascode gates, an AC     bw row at every corner and code;
       switch of 50 to 174 kohm puts a pole at 24            ground, mirror L = 0.5 um                       delay_spread row (pulse bench, 0.05 ns);
       to 84 MHz                                                                                             revision 3: 63.0 MHz at ss_lv_hot, 0.027
                                                                                                             ns
R10    CI time budget undercounts runs and fault   medium    .ci/run prints the wall time of each step;      .ci/run at 9063e4f on 2 cores: 2338 s in
       entries                                               sign-off steps the code by alter; position at   all, sign-off 2122 s, and 2741 s at
                                                             code 8 in one transient; mc and loop on 10      2313d6e (3864 s at 2f3085e); each bench's
                                                             points a decade, read on a cubic; every deck    cost per corner in the design notes,
                                                             saves only what it reads; revision 3: nine      section 8.3; revision 3: 4350 s at c7e2224
                                                             decks start from their own first point; the     and 4702 s at 2cb2f6c, section 8.5; 3141 s
                                                             zin, idd and psrr decks run on the sparse       at ae8552b, 3034 s at 1a053d9 and 2854 s
                                                             solver since 2cb2f6c, the gain, mc and loop     at 86c197c, against the issue's 50
                                                             decks since a26f20d, the ac, pulse and          minutes, pending (ci:time), section 8.6
                                                             headroom decks since 1a053d9; only the
                                                             position deck solves its points by gmin
                                                             stepping on KLU, and since 65bbcf4 its spread
                                                             event needs no second parse
R11    the DOI stage summed currents, which gives  medium    not built yet (doi_sum)                         pending (doi_sum)
       the energy, not the width
=====  ==========================================  ========  ==============================================  ==========================================

2 Cases of the second plan review
=================================

The second review worked five cases through the plan by reading it. Each is listed in the following table with
the shortest run that shows it on this block, or the reason that none can run yet.

=====  ==========================================  ========  ==============================================  ==========================================
Case   Failing case                                Severity  Fix or state                                    Covered by
=====  ==========================================  ========  ==============================================  ==========================================
1      a folded input side at rest near 10 uA      high      the block is not folded: M1 carries IQ plus     project row pulse_gain (pulse bench, every
       clips the 20 uA pulse, and every small-               the anode current, so the mirror cannot turn    code and corner; +11 % at ss_lv_hot from
       signal row still passes                               off                                             the loop's peaking, pending); revision 3:
                                                                                                             +3.7 % at ss_lv_cold, met
2      a differential-pair booster cannot meet     high      revision 2 has a one-device booster; the study  noise row (unmet, pending) with the
       noise and supply current together                     finds 100 nA out of reach within 300 uA with    study's three attempts and the one-device
                                                             this kit                                        floor; revision 3: four attempts
3      the quiescent output currents of eight      high      project row out_quiescent, at most 1 uA either  idd bench prints iout_q_ua; row unmet (3.8
       channels add at the centre node and                   way at every code and corner                    uA at ss_lv_cold), pending; revision 3:
       compress the pulse                                                                                    4.99 uA at ss_lv_cold, pending
4      300 kohm summing resistors load the chain   medium    not built yet; the rule (buffer each node       pending row of doi_sum
       and spoil the position by about 20 % of               ahead of its summing resistor, run position
       pitch                                                 with the sum stage connected) is in its row
5      a Monte Carlo bench that re-expands the     medium    the mc bench moves the code by alter on the     test mc-3.1 (kit mismatch, two seeds: the
       netlist at each code draws a new chip per             pin sources and revisits code 0 at the end      repeat is within 1 ppm, the seeds differ);
       code                                                  (repeat_gain_diff_ppm)                          0 ppm in all 80 sign-off samples
=====  ==========================================  ========  ==============================================  ==========================================

3 Findings of the revision-2 review
===================================

The review of revision 2 (the one-device booster, the bleed and the flat bias) is listed in the following
table. The two named risks without a failing case follow it.

=====  ==========================================  ========  ==============================================  ==========================================
Id     Failing case                                Severity  Fix                                             Covered by
=====  ==========================================  ========  ==============================================  ==========================================
R12    ss, 1.35 V, -40 C: the booster load keeps   high      M1 wide at high gm/ID (81 um), and a booster    stack check of the plan from the tables
       0.17 V and runs in triode, so zin is about            current that falls to about 78 uA at that       (sim/study/stack.tcl: -0.28 V at
       140 ohm                                               corner; the load keeps 0.155 V at rest and      ss_lv_cold); headroom bench with its
                                                             0.126 V at the peak, at the edge of saturation  booster stack at rest and at the peak; zin
                                                                                                             and loop at rest and at 20 uA; zin row
                                                                                                             unmet at ss_lv_cold, pending; revision 3:
                                                                                                             native M1, the load keeps 0.33 V over its
                                                                                                             VDSAT at the ss_lv_cold peak, zin 61.8 ohm
                                                                                                             at ss_lv_cold, pending
R13    ss_lv_cold, code 15, chain of 8 nodes: a    high      VOUT_CM = 0.35 V in every bench (datasheet      out_quiescent row (unmet, pending); the
       spread event lifts the centre node beyond             default vout_cm); out_quiescent is a row. The   three-node position case prints the least
       the 1.0 V output range                                lift is G = 1.4375 times the plan's 0.52 V, so  headroom: -163 mV at ss_lv_cold, pending
                                                             the event still leaves the range                row design:range:spread-event; revision 3:
                                                                                                             -157 mV at ss_lv_cold
R14    ff, 1.65 V, 85 C: IN falls to about 0.35 V  medium    start-up window 0.20 to 0.70 V; MB keeps VDSAT  startup bench at every corner; headroom
       and a 0.35 to 0.70 V window reads a                   near 0.2 V against IN of 0.41 V                 bench at ff_hv_hot (MB); revision 3: IN at
       started block as failed; MB leaves                                                                    0.43 V and MB 0.21 V over its VDSAT at
       saturation                                                                                            ff_hv_hot
R15    ff, 1.65 V, 85 C: the bleed's VSD equals    high      bleed in pfet_01v8_lvt, L = 2 um, gm/ID 12.7    gain_error and pulse_gain rows at
       the diode's VSG of about 0.33 V and it                at tt, carrying 8 IREF against the mirror's     ff_hv_hot (-5.8 % and +1.2 %, met);
       sits in triode, losing 10 to 16 % of the              rest of 5 IREF; its VSD at ff_hv_hot is 0.27    headroom bench at ff_hv_hot; a bleed of 10
       signal                                                V, 0.13 V over its VDSAT                        IREF lost 16 % there (schematic run);
                                                                                                             revision 3: gain_error +0.90 % and
                                                                                                             pulse_gain -2.5 % at ff_hv_hot, the bleed
                                                                                                             0.51 V over its VDSAT
R16    ff_hv_hot, code 15: the study's supply      high      the study trades noise at ss_lv_hot, code 0,    idd row at every code and corner; the
       figures had no output legs                            against idd at ff_hv_hot, code 15, with legs    study's attempts
                                                             and cancel sinks counted                        (doc/noise_supply_study.rst)
risk   the phase margin at ff_hv_cold when the     -         series RZ (about 3.8 kohm) and CZ at X          loop bench at every corner, code and both
       loop crosses near 300 MHz                                                                             anode currents (44.5 deg at ff_hv_cold,
                                                                                                             pending); revision 3: 57.7 deg at
                                                                                                             ff_hv_cold and 55.9 deg at ss_lv_hot, met
risk   the mirror pole at D1 when the bleed        -         the mirror rests at about 5 IREF, so D1's pole  bw row at every corner and code (63 MHz at
       lowers the diode's gm                                 stays above the 60 MHz row                      ss_lv_cold); revision 3: 63.0 MHz at
                                                                                                             ss_lv_hot
=====  ==========================================  ========  ==============================================  ==========================================

4 Findings of the revision-3 review
===================================

The review of the plan's revision 3 (native M1, current reuse and D1's window) is listed in the following
table. Figures are from ``make signoff`` at commit 1e51a02 on the extracted block, unless the row names another
run.

=====  ==========================================  ========  ==============================================  ==========================================
Id     Failing case                                Severity  Fix                                             Covered by
=====  ==========================================  ========  ==============================================  ==========================================
R17    ff, 1.65 V, 85 C, at rest, no shift: the    high      a servo holds D1 at VR, 0.67 V below VDD at     project row headroom (least margin at
       input cascode XCI is in triode (VSD 0.067             ff_hv_hot, and drives the mirror's gates,       least 0 V, every corner, rest and peak,
       V against VDSAT 0.152 V)                              which sit 0.34 to 0.40 V above D1 there; the    extracted): 0.084 V at ss_lv_cold (XPI,
                                                             tool tables pfet_01v8, so the headroom bench    peak), 0.137 V at ff_hv_hot (XCI, rest),
                                                             judges XCI; cascodes of L = 0.25 um             met; gain_error at every corner, +0.54 to
                                                                                                             +0.90 % at ff_hv_hot, met
R18    a constant 0.15 V shift or a replica's      high      the servo form: D1 less VG is +0.23 and +0.29   headroom bench levels of D1 and VG at
       overdrive grows toward ff_hv_hot; the                 V at ss_lv_cold and -0.40 and -0.34 V at        every corner, on the extracted block with
       bleed leaves saturation and the gain at               ff_hv_hot (rest and peak), inside the plan's    the corner passives and the real reference
       code 15 falls by 18 to 21.5 %                         window at every corner                          (design notes, section 4.2); the headroom
                                                                                                             row and gain_error
R19    a shift's bias current drawn out of D1 is   high      the servo's tail (XDT) and the drop of XRR (1   out_quiescent at every corner and code:
       copied by the legs to OUT (6.2 to 10.3 uA             IREF from XRK) take their current from VDD;     4.99 uA at ss_lv_cold, code 15, unmet,
       at ss_lv_cold, code 15)                               only the gate of XDA sits on D1                 pending (the rest is MB less the bleed
                                                                                                             against a fixed cancel, the output
                                                                                                             issue's); the mc bench does not print the
                                                                                                             rest current yet (output issue)
R20    ff_hv_hot, code 15: the block with a shift  high      booster and M1 draw 211 uA at ff_hv_hot, code   idd row at every code and corner: 288.0 uA
       and its copy in the legs reaches 289 to               15, at rest (schematic operating point, 134.8   at ff_hv_hot, code 15, met
       315 uA                                                and 76.6 uA, tclsh
                                                             sim/study/branch_currents.tcl at commit
                                                             a43e9db), above the plan's about 200 uA; the
                                                             servo's tail draws 0.3 uA and its reference 5
                                                             uA, with no copy in the legs
R21    FL moved from VDD to IN: PSRR at 1 MHz      medium    FL whole on IN, since zin binds; the split      psrr stretch row at every code and corner:
       falls by 4 to 5 dB on the schematic                   between IN and VDD is recorded with noise and   37.8 dB at ss_lv_cold, missed, pending
                                                             zin (tclsh sim/study/reuse_split.tcl, noise     (design:stretch:psrr); the study's table
                                                             study, section 8)
=====  ==========================================  ========  ==============================================  ==========================================
