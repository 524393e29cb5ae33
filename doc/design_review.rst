Design review table
===================

The findings of the design review of the biquad plan, with what the project
did about each and the test or run that covers it. Figures name the run that
made them. "Not covered yet" means no test or run answers the finding so far.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1 Supply against bandwidth
     - At about 120 uA a DDCC the X pole with 4 pF sits near 20 MHz, giving
       f0 -10 %, Q 0.79 and a 10 dB notch.
     - high
     - The DDCC loads node a with a triode into a replica of the output
       branch, so the 4 pF on X is the dominant pole and the loop reaches
       37 to 43 MHz of crossover and 56 to 73 MHz of Y-to-X bandwidth on
       88 uA (ddcc) and 115 uA (ddcc_minus). DDCC2 runs at half bias, so the
       three draw 239 to 255 uA against the 300 uA of row 3. The bandwidth of
       section 10 (80 MHz, 240 MHz for the notch by lag) is not bought, and
       the report says so with the numbers.
     - Sizing report (``python -m levbiquadlib ddcc-report``, doc/ddcc_sizing.txt),
       with the hand estimates held against ngspice in
       tests/test_ddcc.py::test_sizing_figures_against_a_second_estimate.
       The AC bench on the extracted cells is not built yet.
   * - DR-2 The notch is set by phase
     - Four lags of 2.9 degrees give a 14.8 dB notch.
     - high
     - Not fixed yet. The sizing report gives 12.1 degrees of summed lag of
       alpha1, alpha3, beta12 and beta31 at f0 (tt) and 13.9 degrees at the
       ss f0, a notch of about 12 to 13.5 dB. The knobs that cost no current
       come next.
     - Sizing report (schematic). Rows notch and notch_mc are open.
   * - DR-3 An AC bench cannot see an oscillating loop
     - A right-half-plane pair near 0.5 GHz passes the AC rows.
     - high
     - The sizing code reports the DDCC loop's phase margin with 4 pF on X:
       54.5 degrees at ss, 61.9 at tt, 67.2 at ff, and 52 degrees for DDCC2
       at half bias into 10 kOhm.
     - Sizing report (loop opened at the X feedback gate). Rows stability and
       stability_mc are open until the biquad exists.
   * - DR-4 The draft specification left out rows
     - A 400 uA biquad with a 12 dB notch signed off.
     - high
     - The locked limits hold every row; the project includes them unchanged.
     - Every ``signoff run signoff/biquad.toml`` (the lock check passes).
   * - DR-5 A Z- inverter on the class-A output has no bias
     - A diode fed from the Z+ node conducts one polarity, alpha1 about 0.5.
     - high
     - ddcc_minus feeds a half-size copy of the X sink against a full source
       into a cascoded NMOS diode, whose 1:2 mirror sinks bias plus signal at
       Z against a matched source. On the extracted cells, over +-25 uA in
       12.5 uA steps, the chord alpha of Z- stays within 0.977 and 0.997 at
       every corner (end to end 0.990 at ss), and that of Z+ within 0.998
       and 0.999.
     - benches/ddcc_alpha.sp on the extracted cells (``make alpha``, run by CI
       at tt, ss and ff). Full characterisation is not covered yet.
   * - DR-6 Inner swing and headroom
     - An NMOS pair at ss needs 0.61 to 0.64 V of Vgs and its tail falls out
       of saturation at a 0.6 V input.
     - high
     - PMOS input pairs (pfet_01v8_lvt, L = 0.35 um, gm/Id 16). The X and Z
       branches are cascoded on both sides and keep r_z above 370 kOhm at
       0.45 and 0.95 V. The class-A source carries 30 uA for the 25 uA peak.
       With one Y swept alone each pair sees up to 250 mV of differential
       input, and the weak-inversion pairs handle that only through the
       loop gain, so the beta flatness at ss is the open question.
     - Sizing report (r_z at 0.45, 0.7 and 0.95 V). The beta flatness sweep
       and the THD rows are not covered yet.
   * - DR-7 Z output resistance
     - r_z = 100 kOhm gives f0 +9.8 % and a 20.4 dB notch.
     - high
     - Cascoded Z outputs: r_z is 978 to 1002 kOhm at mid-rail on every
       corner (schematic), and the AC figure agrees with a DC slope run
       within 5 %.
     - Sizing report; tests/test_ddcc.py (AC against DC). The r_z bench on
       the extracted cells is not built yet.
   * - DR-8 Corners paired to hide the worst case
     - Slow devices with high R and C pass, with low R and C they fail.
     - medium
     - The locked ss and ff corners pair the passives against the devices.
     - The corners of the locked limits. The crossing runs are not done yet.
   * - DR-9 Planted faults incomplete or missable
     - A deleted guard ring and a single opened via pass every check.
     - medium
     - Not built yet; the five faults are open items.
     - Not covered yet.
   * - DR-10 CI time mis-stated
     - 120 minutes planned against 60.
     - medium
     - CI prints its own run time at the end.
     - ``.ci/run`` (time in each closing note).
   * - DR-11 Measure definitions that misread
     - f0 as a grid maximum, wrapped phase, mult-only replicas, negative Idd.
     - medium
     - Not built yet (the vm and supply benches come with the biquad).
     - Not covered yet.
   * - DR-12 Bent resistors extract long
     - A serpentine extracts about 20 % high.
     - low
     - The DDCC holds no poly resistor. Its node-a resistor is a straight
       triode NMOS.
     - LVS of ddcc and ddcc_minus. The resistor primitive is not built yet.
