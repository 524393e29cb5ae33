Design review table
===================

The findings of the design review of the biquad plan and of its later
reviews, with what the project did about each and the test or run that
covers it. Runs S2 and S4, R3 and the runs of the DDCC on the schematic are
described in the DDCC document, runs I1 and RI1 in the integrating DDCC
document, runs P1 and P2 in the theory document, runs S5, S7, S8, S9, E1, A
and R4 in the biquad document, runs J1, J2, E2, B, G, T1 and X2 in the
integrating biquad document, and runs C2, C3, C4 and K1 in the document on
the primitives as cells. "Not covered yet" means no test or run answers the
finding so far.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1 Supply against bandwidth
     - At about 120 µA a DDCC the X pole with 4 pF sits near 20 MHz, giving
       f0 -10 %, Q 0.79 and a 10 dB notch.
     - high
     - The native-input DDCC draws 97 µA (ddcc) and 110 µA (ddcc_minus) at
       tt and follows with 25 to 28 MHz of Y-to-X bandwidth (run S4). The
       supply analysis of the DDCC document shows that a lag of 0.6° per
       follower at the ss f0 needs about 16 times that bandwidth, so rows 2
       and 5 cannot be bought with current under row 3. Knob A (a capacitor
       behind node a's resistor) is now in the cells for row 6; over its
       range it trades the lag against the phase margin and the peaking of
       |beta| at f0, and no point of it closes the gap.
     - ddcc_ac and ddcc_char on the extracted cells in every sign-off run
       (run S4), printed by make characterise; the knob A figures from the
       follower deck of the sizing report. In the biquad the three cells
       draw 245 to 259 µA (run R4), and the followers that keep the filter
       loop stable lag 31 to 58° at f0 (run R4, attempts in the biquad
       document).
   * - DR-2 The notch is set by phase
     - Four lags of 2.9° give a 14.8 dB notch.
     - high
     - Not fixed. The measured lag of alpha1, alpha3, beta12 and beta31 is
       25.9° at tt, 41.0° at the ss f0 and 23.3° at ff with the first cells
       (run S4), a notch of about 3 to 8 dB at Q = 1. The lag is almost all
       beta. The slower followers that the filter loop needs lag more, and
       the biquad's notch is 5 to 7 dB (run S8). No attempt passed 12 dB.
     - ddcc_ac in every sign-off run; levbiquadlib/characterise.py sums the
       lag and tests/test_characterise.py holds the notch against a hand
       value. Rows notch and notch_mc stay open.
   * - DR-3 An AC bench cannot see an oscillating loop
     - A right-half-plane pair near 0.5 GHz passes the AC rows.
     - high
     - The sizing report gives the loop's phase margin with 4 pF on X: 38 to
       49° over the corners (schematic, run R3). The margin of the opened loop agrees
       with the margin read back from the closed follower within 3°.
     - Sizing report; tests/test_ddcc.py (opened against closed loop). The
       vm bench's step is the stability row. On the first schematic every
       corner and sample diverged (run S5) while the AC rows printed figures
       all the same; with the cells as built it passes at every corner and
       in 39 of 40 Monte Carlo samples (run S8). The fortieth landed on the
       kit's false branch during the bench's supply ramp, as the biquad
       document describes.
   * - DR-4 The draft specification left out rows
     - A 400 µA biquad with a 12 dB notch signed off.
     - high
     - The locked limits hold every row and the project includes them
       unchanged.
     - Every signoff run of signoff/biquad.toml (the lock check passes).
   * - DR-5 A Z- inverter on the class-A output has no bias
     - A diode fed from the Z+ node conducts one polarity, alpha1 about 0.5.
     - high
     - ddcc_minus feeds a quarter-size copy of the X sink from a 15 µA source
       into a cascoded NMOS diode, mirrored 1:4 into Z- against its own 30 µA
       source. Over ±25 µA in 12.5 µA chords alpha of Z- stays within 0.975
       and 0.998 at every corner, and alpha of Z+ within 0.999 and 1.000 (run
       S4), each chord read as the change of the Z current over the change of
       the X current at the pins.
     - ddcc_alpha on the extracted cells in every sign-off run (stretch row
       ddcc_alpha prints it).
   * - DR-6 Inner swing and headroom
     - An NMOS pair at ss needs 0.61 to 0.64 V of Vgs and its tail leaves
       saturation at a 0.6 V input.
     - high
     - Native NMOS input pairs (Vgs near 0 V) with split tails, so every Y
       works from 0.45 to 0.95 V with the tails saturated (at least 126 mV of
       Vds - Vdsat at ss, run R3). The X and Z branches are cascoded
       on both sides and keep r_z at 375 kΩ or more at 0.95 V. Beta over 0.45
       to 0.95 V with one Y swept alone is 0.96 to 1.04 at ss (run S4),
       because the pair then sees the whole sweep between its gates.
     - ddcc_char (beta flatness and r_z at three levels) in every sign-off
       run. The thd rows and the crossing runs are not built yet.
   * - DR-7 Z output resistance
     - r_z = 100 kΩ gives f0 +9.8 % and a 20.4 dB notch.
     - high
     - Cascoded Z outputs: r_z is 0.97 to 1.00 MΩ at mid-rail and 375 to 459
       kΩ at 0.95 V on both Z outputs at every corner (run S4), above the 250
       kΩ of the finding. The symbolic model carries r_z at N1 and N3: at N1
       it adds to G1 in the poles only and fills the notch, at N3 it stands
       beside R2 in the zero as in the poles and only retunes f0 and Q.
     - ddcc_char in every sign-off run; characterise.py flags r_z under 250
       kΩ; tests/test_ddcc.py holds the AC figure against a DC slope run and
       against the cascode formula on the operating point's gm and gds;
       tests/test_theory.py holds where r_z enters the model.
   * - DR-8 Corners paired to hide the worst case
     - Slow devices with high R and C pass, with low R and C they fail.
     - medium
     - The locked ss and ff corners pair the passives against the devices.
       The pairing already bit the DDCC: at ss with low resistors the input
       pairs of the first drawing kept only 0.43 of their gm at ±225 mV (row
       swing_gm), against 0.65 on the schematic with typical resistors, and
       the degeneration went from 26 to 30 kΩ. The sizing report now runs at
       the same paired corners.
     - The corners of the locked limits in every sign-off run and in the
       sizing report; tests/test_spice.py holds the pairing. The crossing
       runs are not done yet.
   * - DR-9 Planted faults incomplete or missable
     - A deleted guard ring and a single opened via pass every check.
     - medium
     - The Y2 half-width fault is a patch of the sizing code, rebuilt with
       make views and listed in the configuration. In run S4 it moves all 40
       samples of row 6 to +16.4 to +38.3 mV, and offset_mc fails under it
       as the faults check requires. The deleted guard ring is a patch of the
       assembler that leaves out the ring of the DDCC region holding the
       native input pairs, rebuilt with make views and listed as a command
       fault: our own ring check (make check) must fail on it, and it
       reports the pairs outside every p-tap ring. The three faults of the
       biquad's wiring and resistors wait for its layout.
     - The faults check of every sign-off run; tests/test_faults.py (each
       patch applies, the Y2 patch moves the offset past 15 mV, and the ring
       check fails on the patched DDCC).
   * - DR-10 CI time mis-stated
     - 120 minutes planned against 60.
     - medium
     - CI prints its own run time at the end.
     - .ci/run (time in each closing note).
   * - DR-11 Measure definitions that misread
     - f0 as a grid maximum, wrapped phase, mult-only replicas, negative Idd.
     - medium
     - The DDCC benches read phase with cph, so the lag of alpha at 1 GHz
       prints as -120° and not wrapped. The proof reads f0 as the geometric
       mean of the bandpass's -3 dB points on the ideal network, and G1 up
       1 % moves it by +0.4988 %, the sympy value (run P1). The vm bench
       reads f0 the same way, the allpass phase with cph, and R and C on
       replicas with mult of 10000 and no m, because ngspice drops m on the
       kit's resistor; the supply bench prints -i(vdd) in µA.
     - ddcc_ac in every sign-off run; tests/test_proof.py (the G1 and beta13
       sensitivities, and a hand bandpass for the f0 and Q reading); the vm
       and supply rows of every sign-off run.
   * - DR-12 Bent resistors extract long
     - A serpentine extracts about 20 % high.
     - low
     - The DDCC's five xhigh_po resistors and the biquad's four are straight
       strips in series, joined by metal, never bent.
     - LVS of ddcc and ddcc_minus in every sign-off run; tests/test_res.py.
   * - DR-13 The input pairs cannot carry the allpass swing
     - Each pair of DDCC1 sees 224 mV peak between its gates in the VM
       allpass at f0, and a weak-inversion pair stops following.
     - high
     - Fixed for the gm, open for the distortion. The pairs are degenerated
       by 30 kΩ between split tails and keep 0.80 (tt), 0.68 (ss) and 0.87
       (ff) of their centre gm at ±225 mV (run S4), so row swing_gm passes.
       The full-swing allpass transient gives -36.4, -20.3 and -19.5 dB of
       THD at X at 0.5, 1 and 2 times the ss f0 (tt), against -40 dB. That
       row is printed, not gating, and the miss is listed here and in the
       DDCC document, because signoff's locked pending list takes no new
       rows.
     - Project rows swing_gm (ddcc_pair) and swing_thd (ddcc_swing) in every
       sign-off run; the sizing report on the schematic. The thd_f0 stretch
       row comes with the biquad.
   * - DR-14 DDCC2 can oscillate while every row passes
     - DDCC2 has no 4 pF on X, so a follower compensated by it loses its
       dominant pole and IOUT oscillates while VOUT1 rings down.
     - high
     - Fixed. DDCC2 is a cell of its own, ``ddcc_out``, whose node a
       integrates with the zero at the crossover, because R4 gives X no
       dominant pole. Into 10 kΩ and 150 fF its margin is 68.9 to 71.6° at
       the three corners (run R4). The vm bench reads IOUT as well as VOUT1
       and stops a run whose X2 leaves the supply.
     - Sizing report (DDCC2 into R4); tests/test_ddcc.py (the crossover
       against node a's capacitor, and the closed gain against the opened
       loop); rows stability and stability_mc.
   * - DR-15 DDCC2 follows N1 with a 16 % error
     - At half bias into 10 kΩ the loop gain is about 14 dB, X2 = 0.84 N1,
       and IOUT is 1.5 dB low.
     - high
     - Fixed on the schematic. ``ddcc_out`` has a DC path of 4.3 MΩ at node
       a, so its loop gain into R4 is 35.9 to 37.2 dB, and X2 follows N1
       with beta 0.9845 to 0.9863 at 10 kHz and 0.9814 to 0.9819 at f0 (run
       R4), at 62 to 66 µA.
     - Sizing report, from the follower deck with R4 on X. The TAM bench
       against the ideal network is not built yet.
   * - DR-16 A node held only by a loop can start at the wrong point
     - With node a held only by the loop, gmin stepping found non-physical
       operating points.
     - medium
     - Every transient bench of the DDCC starts from zero with the supplies
       and IBIAS ramped, and every operating point goes straight to source
       stepping. The kit's xhigh_po model has solutions far outside the
       supply, and single runs landed there (one printed alpha = 0.365 with
       mirror nodes at kilovolts), so each DDCC bench prints rails_ok and
       project rows require it at every corner and in every Monte Carlo
       sample of row 6. The cells now carry knob A for row 6. Node a keeps a
       DC path through 860 kΩ to node b: with the capacitor alone, 2 of 40
       Monte Carlo samples of the row-6 deck ended outside the supply. The
       sizing decks start the first stage's nodes near their levels, because
       source stepping alone once ended at 21 kV on node a's capacitor
       (ddcc_minus at ff), and the margins deck runs with a 10 ns step limit,
       because with 100 ns one ramp jumped onto that branch. The biquad's vm
       bench holds its time step to 2 ns for the first 2.5 µs of its supply
       ramp, because with 10 ns about one run in twenty jumped onto the
       false branch while the first stages slewed back from X at VDD.
     - Rows rails_char, rails_ac, rails_alpha, rails_pair, rails_swing,
       rails_dc and rails_dc_mc in every sign-off run; tests/test_ddcc.py
       (the check just either side of the supply). The start-up row of the
       biquad is not built yet.
   * - DR-17 A lag outside the loop corrects one routing only
     - R1 drawn as a T deepens the VM notch but not the CM notch and breaks
       eqs. (1) to (9).
     - high
     - No element is added to one input path. The only lead tried (knob A)
       sits inside the follower loop.
     - tests/test_theory.py and tests/test_proof.py hold every routing of the
       ideal network to eqs. (1) to (9) (run P1: within 2.6e-7 dB and
       2.4e-7°). The same comparison on the transistor-level block waits for
       the biquad.
   * - DR-18 The degenerated PMOS pair fails headroom off f0
     - At ss the pairs of DDCC1 see common modes up to 0.855 V at 0.52 and
       1.93 times f0, above where their tails leave saturation.
     - medium
     - The pairs are now native NMOS, and their tails keep at least 126 mV of
       Vds - Vdsat at 0.45 V at ss, the native devices at least 74 mV at 0.95
       V at ff (run R3). The swing transient runs at 0.5, 1 and 2
       times the ss f0.
     - ddcc_swing and ddcc_pair in every sign-off run; the margins deck of
       the sizing report.
   * - DR-19 The biquad oscillates, and stability pulls against the notch
     - The first DDCC's extracted cells in the network grow a 121 MHz mode
       into a 45.6 MHz limit cycle.
     - high
     - Stability fixed on the schematic, rows 1 and 5 not. With the first
       cells the step response diverged everywhere (run S5), and with
       DDCC2 made stable the filter loop still oscillated near 32 MHz
       (attempt A1). Node a's resistor cut from 37 to 11.5 kΩ in DDCC1 and
       DDCC3 slows the followers until the loop settles, and knob C (Z
       stages at 0.75 and 0.5) brings Q at VOUT3 back. The step then rings
       down by 53 dB or more at every corner (run S8). The cost is the lag at f0,
       so f0 is 3 to 26 % low and the notch 5 to 7 dB. Three recorded
       attempts on each of rows 1 and 5 are in the biquad document.
     - Rows stability and stability_mc (vm bench) in every sign-off run;
       ddcc_ac. The start-up row and the theory's loop break are not built
       yet.
   * - DR-20 The locked table could not judge the second block
     - Only cell biquad was judged, so the integrating form had no table of
       its own.
     - high
     - The integrating form's locked limits are copied into the project
       unchanged, and signoff/biquad_integrating.toml includes them. It
       judges the form's two DDCC cells (DRC, LVS, PEX, LEF, rebuilt views),
       row 6 on ``ddcc_integrating`` and the project's own rows of those
       cells. The block ``biquad_integrating`` is listed with no layout, so
       its rows are judged on the schematic: the vm, supply and start-up
       benches of the form (benches/integrating/block.py) and its own
       theory (the theory document, run P2), where β of DDCC2 up 1 % moves
       Q by +0.4988 % and G1 up 1 % moves f0 by +0.4988 %. On the schematic
       rows 1, 2, 3 and stability hold at the corners, row 5 at tt and over
       Monte Carlo, and rows 1 and 2 fail over Monte Carlo (run J1 of the
       integrating biquad document).
     - ``signoff run signoff/biquad_integrating.toml`` in CI (run J1),
       signoff lock, tests/test_theory_integrating.py and
       tests/test_proof_integrating.py. The block's rows stay pending until
       it is laid out, and the unmet ones with their figures.
   * - DR-21 Leads at f0 eat the integrating form's notch
     - r_z of 20 R and 10 fF on X give 19.5 dB at ff.
     - high
     - The integrating cells keep r_z at 1.27 MΩ or more from 0.45 to
       0.95 V at every corner, against 920 kΩ (80 R at the high resistor
       corner), with PMOS sources twice as long and as many cascode
       fingers as source fingers (run I1). The X load of every bench of
       the cells carries 50 fF of wiring beside the cell's own, and the
       lead that X's capacitance gives α is measured (2.2° at 4 MHz in
       DDCC2, 5.1° with VOUT's 200 fF, run I1). The phase budget is not
       met: the followers lag 6 to 9° at f0 and the lag spreads over the
       corners, so the notch on the schematic is 25.9, 18.4 and 19.2 dB at
       tt, ss and ff after knob L (run J1).
     - Rows rz_plus and rz_minus of the integrating configuration; ddcc_ac
       there; the notch rows of the block (open at ss and ff, attempts B1
       to B4 of the integrating biquad document).
   * - DR-22 The followers lose their compensation into 10 kΩ
     - The first DDCC peaks by 13 to 16 dB near 220 MHz into 10 kΩ.
     - high
     - ``ddcc_integrating`` and its Z- twin are sized for 10 kΩ: node a
       integrates on 380 fF with a 20 kΩ zero, and the fold and mirror
       poles were moved up. On the extracted cells the margin read back
       from the closed follower is 60.7 to 64.5° with 50 fF on X and 51.9
       to 52.7° for DDCC3 with 250 fF (run I1), and the closed peaking is
       at most 1.6 dB. The opened loop gives 53 to 69° on the schematic
       (run RI1).
       With the block's lead capacitors on X (750 fF for DDCC1, 375 fF for
       DDCC2) the margins are 38.0 to 41.3° and 47.2 to 48.5° (run J1), so
       margin_ddcc1 is open. The block rings down by 53.7 dB or more at the
       corners and over Monte Carlo with 200 fF on VOUT (run J1).
     - Rows margin_ddcc1 to margin_ddcc3 of the integrating configuration
       (margin_ddcc1 open); the integrating sizing report; rows stability
       and stability_mc of the block, on the schematic.
   * - DR-23 The DDCC was characterised for the other block
     - beta is 0.917 and alpha leads into 10 kΩ.
     - medium
     - The integrating cells are characterised in their own loads: the DC
       bench with 10 kΩ and 50 fF on X, the AC bench in each of the three
       places (DDCC3 with VOUT's 200 fF). Every β at DC is 0.989 to 0.992
       at every corner, within 2 % of 1 (run I1). The model of the theory
       document with those α, β and r_z gives f0 3.860 MHz, Q 0.960 and a
       25.1 dB notch against the vm bench's 3.873 MHz, 0.968 and 25.9 dB at
       tt (run T1). The TAM bandpass at IOUT is 96.5 µS at tt, against
       95.9 µS from 1/R3 and the bandpass at VOUT (−0.36 dB, run J1).
     - Rows beta1_p to beta3_m of the integrating configuration; ddcc_ac
       there; ``make characterise`` in CI. The TAM output is printed by
       the vm bench and not compared with the ideal network yet.
   * - DR-24 Two blocks break the CI budget
     - 35 minutes for one biquad, twice, give 88 minutes against 60.
     - high
     - Not met for the paper's form. On a clean clone pinned to two cores
       (taskset), .ci/run of the commit that made the biquad stable took
       1 771 s in all, and the biquad's spec check 1 482 s of it, over the 20
       minutes. The vm bench's 45 runs are most of it, and a large part of
       each is ngspice expanding the kit's subcircuits for about 1 400
       device instances. The swing transient now runs at ss only with a
       1 ns step, which took that bench from three runs of about 8 minutes
       each to one of about 3. With the integrating form's cells in CI as
       well, .ci/run on a clean clone pinned to two cores took 2 537 s: the
       paper form's spec check 1 661 s and its faults 132 s, the
       integrating configuration's spec check 363 s and its faults 128 s
       (run I1). With the integrating block's benches (one vm deck a sample
       with op, AC and step, 17 to 20 s each on the schematic) its whole
       configuration took 970 s pinned to two cores, the spec check 832 s
       of it (run J1), inside its 20 minutes. .ci/run of the commit that
       added them, on a clean clone pinned to two cores, took 2 632 s in
       all: the paper form's spec check 1 427 s, still over its 20 minutes,
       and the integrating form's 592 s. With the cells' sign-off, the
       geometry checks and the ring fault, .ci/run of the commit that added
       them took 3 473 s on a clean clone pinned to two cores (run C3), close
       to the hour. The paper form's spec check took 1 938 s of it, because
       its vm run at tt and −40 °C, which no longer converges since the vnc
       generator was redrawn, ran for 537 s at the end of the queue. The Y2
       fault's 40 samples, run one at a time, took 285 s. Running the cells'
       and the integrating form's sign-off beside the tests was tried and was
       slower (past 57 minutes with the paper form's spec check still
       running), so CI keeps one sign-off run at a time. With Q printed at
       the pins as well, .ci/run took 4 317 s pinned to two cores (run C4),
       over the hour: the paper form's spec check 2 465 s and its faults
       348 s. The tt vm deck, run alone by ngspice on one core, took 70.1 s
       before that change and 70.5 s after it.
     - .ci/run time in each closing note.
   * - DR-25 DDCC1's lag and DDCC2's lag do not count alike
     - 5° of lag in each follower at the ss f0, cancelled by one lead of
       10° across R2, gives f0 +5.1 % and a 20.7 dB notch.
     - high
     - Each integrator has a lead of its own (knob L): 700 fF across R1
       and 325 fF across R2, set on the schematic. With them DDCC1 nets
       +2.5° and DDCC2 −1.9° at 4.0 MHz (run J1), and f0 is within −3.9 to
       −1.4 % and Q at N1 0.917 to 1.085 at the corners. The lag at f0
       spreads over the corners, so no single lead holds the notch at ss and ff
       (18.4 and 19.2 dB), and attempts B1 to B4 with the leads and node a
       changed left it open (integrating biquad document).
     - Rows f0_error, q and notch of the integrating form on the
       schematic (run J1); stretch rows ddcc_phase_1 and ddcc_phase_2.
   * - DR-26 A tracking bias breaks row 3 at ss and brings a start-up state
     - A constant-gm reference on xhigh_po raises the current at ss by 18 to
       38 %, about 288 to 337 µA.
     - high
     - No tracking bias is used. Every bias of the integrating cells starts
       from IBIAS, and the three cells draw 231 to 238 µA at the corners on
       the schematic (run RI1), and the block 231.2 to 237.5 µA at the
       corners and at most 241.8 µA over Monte Carlo (run J1). The block
       starts from a 10 µs supply ramp within 0.001 mV of its operating
       point at every corner (run J1).
     - Rows idd, idd_mc and startup of the integrating form.
   * - DR-27 Packing alone does not reach row 4
     - The devices of the three cells with their halos cover about
       18 800 µm², so perfect packing gives about 22 000 µm².
     - high
     - Not built yet. The integrating cells are drawn in the one-column
       floorplan of the first cells (8 489 µm² for ``ddcc_integrating``,
       10 100 µm² for its twin, run I1), with their area by region in the
       integrating DDCC document.
     - Row area of each block, once laid out.
   * - DR-28 The out-of-reach records claimed more than they showed
     - The records cited DR-19 for a lag it does not hold, and the lean
       point reaches row 5's Monte Carlo bar at nominal.
     - medium
     - The lock's records for rows 1 and 5 of the paper's form are copied
       unchanged; row 5's Monte Carlo twin stays pending.
     - signoff lock in CI.
