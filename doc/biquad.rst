The biquad on the schematic
===========================

``Biquad(r=10e3, c=4e-12, vdd=1.4)`` writes the paper's network of the
theory document from our own cells: ``ddcc_minus`` as DDCC1, ``ddcc`` as
DDCC3 and as DDCC2, four xhigh_po resistors and two MIM arrays. It has a
schematic only so far, so signoff judges its rows on the schematic (with
the DDCC cells' schematic netlists) and the area row stays open.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - node
     - use
   * - VDD, VSS, VCM
     -
     - 1.4 V supply and the 0.7 V mid-rail that every grounded element returns to
   * - IBIAS
     -
     - the three DDCCs' reference pins in one; the bench draws 4.5 µA from it
   * - VIN1, VIN2, VIN3
     - R3, Y1 of DDCC1, R1
     - voltage inputs
   * - P
     - Y1 of DDCC3
     - current input IIN1
   * - VOUT1, VOUT2, VOUT3, VOUT4
     - N1, N3, X3, X1
     - voltage outputs; IIN3 enters VOUT1 and IIN2 enters VOUT3
   * - IOUT
     - Z of DDCC2
     - current output

Each resistor is three straight strips of 2.85/4.59 µm (39 µm² of W·L,
above the 20 µm² that the Monte Carlo rows need), and each capacitor is 16
units of 11.03 µm a side, 4.000 pF at tt. ``Biquad`` refuses r outside 6 to
100 kΩ (under 6 kΩ the strips fall below 20 µm²), c outside 0.5 to 20 pF and
vdd outside 1.2 to 1.95 V, with the argument named.

Runs quoted here:

* run S5: ``signoff run signoff/biquad.toml`` with the biquad on the
  schematic, at tt, ss and ff (ss with low and ff with high resistors and
  capacitors) and 40 Monte Carlo samples at tt, 2026-12-25.

The benches
-----------

``vm`` (written by benches/vm.py) and ``supply`` follow the definitions of
the specification. Three AC analyses drive VIN1, VIN2 and VIN3 alone and
every case is their sum. The f0 reference is eq. (10) on one replica strip
and one replica capacitor unit in the same deck, each with mult of 10 000,
so that the reference is nominal under Monte Carlo. ngspice drops m on the
kit's resistor, whose body is a behavioural resistor, so the replicas do not
use it. The operating point of the AC analyses starts from the DDCCs' node
levels, and the step response starts from a 1 µs ramp of the supplies: a
transient that takes its operating point directly landed on the kit's false
branch with VOUT1 at 2.3 V. The bandpass is read between 0.5 and 30 MHz,
because the DDCCs' own loops peak near 80 MHz, about 15 dB above the passband at
VOUT1.

Results
-------

.. list-table:: Rows on the schematic (run S5)
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - limit
   * - 1 f0 against eq. (10)
     - −15.8 % (3.35 MHz)
     - −20.0 % (4.28 MHz)
     - −12.6 % (2.67 MHz)
     - ±5 %
   * - 2 Q
     - 0.80
     - 0.77
     - 0.83
     - 0.9 to 1.1
   * - 3 supply
     - 303.9 µA
     - 295.8 µA
     - 312.8 µA
     - 300 µA
   * - 5 notch
     - 9.9 dB
     - 8.5 dB
     - 11.3 dB
     - 25 dB
   * - stability
     - diverged (X2 of DDCC2 under −0.2 V)
     - diverged (node a of DDCC1)
     - diverged (VOUT1 over 1.6 V)
     - 40 dB
   * - allpass phase at f0 (stretch)
     - −152.6°
     - −140.0°
     - −160.2°
     - −190 to −170°

.. list-table:: The Monte Carlo twins on the schematic (run S5, 40 samples at tt)
   :header-rows: 1

   * - row
     - least
     - greatest
     - limit
   * - 1 f0 against the nominal eq. (10)
     - −25.8 %
     - −6.0 %
     - ±5 %
   * - 2 Q
     - 0.750
     - 0.855
     - 0.9 to 1.1
   * - 3 supply
     - 280.5 µA
     - 329.4 µA (29 samples over)
     - 300 µA
   * - 5 notch
     - 8.3 dB
     - 10.9 dB
     - 20 dB
   * - stability
     - diverged in every sample
     -
     - 40 dB

Every row fails, and the causes are the ones the DDCC document and the
design review foresaw. DDCC2 is a ``ddcc`` loaded by R4 = 10 kΩ alone, where
its loop has no phase margin (DR-14). The filter loop diverges too: in
the step responses of the corners and the Monte Carlo samples the run is
stopped on X2, on node a of a DDCC, or on VOUT1 or VOUT2 leaving the supply,
as DR-19 found for the previous cells. The two followers in the filter loop lag 12 to 20° at f0 and
their |β| peaks by 0.7 to 0.9 dB there, which lowers f0 by 13 to 20 % and
Q to 0.77 to 0.83 and fills the notch to 8 to 11 dB (DR-1, DR-2). Three
``ddcc`` cells draw 304 µA at tt, over row 3, because DDCC2 should run at
about half the current of the others. The VM highpass at 100·f0 is −34 to
−37 dB instead of 0 dB, the followers having rolled off by 400 MHz.

No attempt on these rows has been made yet, so none of them is called out
of reach. The first attempts are a DDCC2 of its own for a resistive load at
half the current (rows 3 and stability), Q through α3/α1 and f0 through the
Z ratios (rows 1 and 2), and the integrating form of the block, whose
stability does not pull against its notch.
