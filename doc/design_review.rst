==========================
Design review: case table
==========================

1 Findings of the plan review
=============================

Every finding of the plan's review is listed in the following table with its failing case, its severity, the
fix taken in the block, and the test or sign-off run that covers it. A finding whose covering part is not built
yet names its row in ``signoff/pending``.

=====  ==========================================  ========  ==============================================  ==========================================
Id     Failing case                                Severity  Fix                                             Covered by
=====  ==========================================  ========  ==============================================  ==========================================
R1     ss, 1.35 V, -40 C: a single PMOS stage       high      one gain stage (PMOS pair) and a PMOS source    ``sim/headroom.spice`` at ss_lv_cold and
       cannot lift the gate of M1 to 0.96 to                  follower; the follower's output reaches         ss_lv_hot in the sign-off run (VSD of MF),
       1.05 V, so zin rises to about 1 kohm                   VDD - 0.25 V                                    zin row at every corner
R2     10 pF at IN: the loop peaks, and an AC       high      series MZ and CA at the booster output X give   loop bench (Tian's two injections, every
       magnitude cannot tell a stable pair of                 a zero below the crossover; phase margin is a   code), stability row; mc_stability is
       poles from an unstable one                             binding row                                     pending until the mc bench exists
R3     ss, 85 C, code 0: the pair's noise is 4.9    high      the noise bench prints both definitions under   noise bench, noise row (unmet, pending);
       nV/sqrt(Hz), over the budget                           in_rms_na and both are judged                   the noise-supply study is pending
R4     ff, 1.65 V, 85 C: the reference's spread     high      bias currents sized for the corner current;     idd bench, idd row at ff_hv_hot
       pushes the supply current over 300 uA                  the reference is a beta multiplier with RS of
                                                              the same resistor kind as RV
R5     ss_lv_cold: start-up compared with the DC    high      transient from 0 V with uic, fixed windows      startup bench (1 us and 1 ms ramps); the
       point of the same solver always passes                 (V(IN) 0.20 to 0.40 V, I(VDD) above a floor)    start-up fault entry is pending
R6     ss, -40 C: the table grid misses VDS of      medium    VDS from 0.05 V, one table per process and      ``tests/lookup.test`` (a point just past
       0.17 V and the corner temperatures                     temperature of the corners (15 tables), VSB     and just inside each edge of L, VDS, VSB,
                                                              0, 0.3 and 0.6 V; a lookup outside the grid     VGS, gm/ID and ID/W), the tables rebuilt
                                                              is an error that names the quantity and edge    and compared in every sign-off run
R7     samples failing at one corner each pass      medium    limit 0.975 at each of the two corners, in the  pending (mc bench)
       a mean over both corners                               locked mc_yield row
R8     G = 1 with 100 uA/V from VDD: the plan's     medium    not built yet (psrr bench)                      pending (psrr bench)
       PSRR formula gave 140 dB
R9     ss_lv_cold, code 8: a standard-VT gate       medium    legs switched at their cascode gates, an AC     bw row at every corner and code; the
       switch of 50 to 174 kohm puts a pole at                ground, mirror L = 0.5 um                       delay_spread row is pending (pulse bench)
       24 to 84 MHz
R10    CI time budget undercounts runs and          medium    ``.ci/run`` prints the wall time of each step   the CI log
       fault entries
R11    the DOI stage summed currents, which gives   medium    not built yet (doi_sum)                         pending (doi_sum)
       the energy, not the width
=====  ==========================================  ========  ==============================================  ==========================================

2 Cases of the second plan review
=================================

The second review worked five cases through the plan by reading it. Each is listed in the following table with
the shortest run that shows it on this block, or the reason that none can run yet.

====  ==========================================  ========  ==============================================  ==========================================
Case  Failing case                                Severity  Fix or state                                    Covered by
====  ==========================================  ========  ==============================================  ==========================================
1     a folded input side at rest near 10 uA      high      the first cut is not folded: M1 carries IQ      project row pulse_gain (peak output over
      clips the 20 uA pulse, and every small-                 plus the anode current, so the mirror cannot    peak input, every code and corner);
      signal row still passes                                 turn off; the headroom run at 20 uA shows the   pending until the pulse bench exists
                                                              output step of 29 uA at code 15
2     a differential-pair booster cannot meet     high      the first cut keeps the pair and misses the     noise row (unmet, pending); the study of
      noise and supply current together                       noise row; a booster with one noisy input       the sizing step must include a one-device
                                                              device goes into the noise-supply study         booster before a row is called out of reach
3     the quiescent output currents of eight      high      project row out_quiescent, at most 1 uA either  idd bench prints iout_q_ua; row unmet,
      channels add at the centre node and                     way at every code and corner                    pending with its figure
      compress the pulse
4     300 kohm summing resistors load the         medium    not built yet; the rule (buffer each node       pending row of doi_sum
      chain and spoil the position by about                   ahead of its summing resistor, run position
      20 % of pitch                                           with the sum stage connected) is in its row
5     a Monte Carlo bench that re-expands the     medium    not built yet; the rule (change the code        pending row of the mc bench
      netlist at each code draws a new chip                   without drawing new mismatch, test that a
      per code                                                code repeated in a sample repeats its gain)
                                                              is in its row
====  ==========================================  ========  ==============================================  ==========================================

3 Findings of the revision-2 review
===================================

The review of revision 2 (the one-device booster, the bleed and the flat bias) is listed in the following
table. The named risks without a failing case follow it.

=====  ==========================================  ========  ==============================================  ==========================================
Id     Failing case                                Severity  Fix                                             Covered by
=====  ==========================================  ========  ==============================================  ==========================================
R12    ss, 1.35 V, -40 C: the booster load keeps   high      M1 wide at high gm/ID (81 um), and a booster    stack check of the plan from the tables
       0.17 V and runs in triode, so zin is about            current that falls to about 78 uA at that       (``sim/study/stack.tcl``: -0.28 V at
       140 ohm                                               corner; the load keeps 0.16 V at rest and       ss_lv_cold); headroom bench with its
                                                             0.14 V at the peak, at the edge of saturation   booster stack at rest and at the peak;
                                                                                                             zin and loop at rest and at 20 uA;
                                                                                                             zin row unmet at ss_lv_cold, pending
R13    ss_lv_cold, code 15, chain of 8 nodes: a    high      VOUT_CM = 0.35 V in every bench (datasheet      every bench's output level; out_quiescent
       spread event lifts the centre node beyond             default vout_cm), so 0.35 V + 66 mV + 0.52 V   row at every corner and code (unmet,
       the 1.0 V output range                                stays under 1.0 V; out_quiescent is a row       pending); the three-node position case is
                                                                                                             pending with the position bench
R14    ff, 1.65 V, 85 C: IN falls to about 0.35 V  medium    start-up window 0.20 to 0.70 V; MB at gm/ID 11  startup bench at every corner; headroom
       and a 0.35 to 0.70 V window reads a                   keeps VDSAT near 0.2 V against IN of 0.40 V     bench at ff_hv_hot (MB)
       started block as failed; MB leaves
       saturation
R15    ff, 1.65 V, 85 C: the bleed's VSD equals    high      bleed in pfet_01v8_lvt, L = 2 um, gm/ID 12.7 at gain_error and pulse_gain rows at
       the diode's VSG of about 0.33 V and it                tt, carrying 8 IREF against the mirror's rest   ff_hv_hot (-5.8 % and +1.2 %, met);
       sits in triode, losing 10 to 16 % of the              of 5 IREF; its VSD at ff_hv_hot is 0.27 V,      headroom bench at ff_hv_hot; a bleed of
       signal                                                0.13 V over its VDSAT                           10 IREF lost 16 % there (schematic run)
R16    ff_hv_hot, code 15: the study's supply      high      the study trades noise at ss_lv_hot, code 0,    idd row at every code and corner; the
       figures had no output legs                            against idd at ff_hv_hot, code 15, with legs    study's attempts
                                                             and cancel sinks counted                        (``doc/noise_supply_study.rst``)
risk   the phase margin at ff_hv_cold when the     -         series RZ and CZ at X, RZ = 0.8 um of           loop bench at every corner, code and both
       loop crosses near 300 MHz                             res_xhigh_po                                    anode currents
risk   the mirror pole at D1 when the bleed        -         the mirror rests at about 2 IREF, so D1's pole  bw row at every corner and code
       lowers the diode's gm                                 stays above the 60 MHz row
=====  ==========================================  ========  ==============================================  ==========================================
