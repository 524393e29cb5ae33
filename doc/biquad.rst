The biquad on the schematic
===========================

``Biquad(r=10e3, c=4e-12, vdd=1.4)`` writes the paper's network of the
theory document from our own cells: ``ddcc_minus`` as DDCC1, ``ddcc`` as
DDCC3, ``ddcc_out`` as DDCC2, four xhigh_po resistors and two MIM arrays.
It has a schematic only so far, so signoff judges its rows on the schematic
(with the DDCC cells' schematic netlists) and the area row stays open.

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

* run S9: ``signoff run signoff/biquad.toml`` with the biquad on the
  schematic and the cells' schematic netlists, at tt, ss and ff (ss with
  low and ff with high resistors and capacitors) and 40 Monte Carlo samples
  at tt, 2026-12-26. CI makes the same run.
* run S8: the same command before the cells' bias rows and vnc generator
  were redrawn for the common centroid (the cells document), 2026-12-25.
* run E1: the vm bench with the cells as extracted, at tt, ss and ff. It is
  ``signoff sim`` of the vm bench with ``--schematic`` and a configuration
  outside the repository that gives the cells the netlists that signoff
  extracts from their layouts, 2026-12-26.
* run S7: the same command with the cells of attempt A5 and the vm bench's
  step held to 2 ns for the first 2.5 µs.
* run S5: the same command with the cells of the previous commit, before
  any attempt.
* run A: ``make attempts`` (benches/attempts.py), the vm and supply benches
  on the schematic with the cells of each attempt as the sizing code lists
  them (without the layout's dummy devices), at tt, ss and ff.
* run R4: the DDCC sizing report (``make sizing``) of the cells as
  committed.

The DDCCs in the block
----------------------

The three cells come from one sizing with three sets of knobs, which
``levbiquadlib.blocks.ddcc.cells()`` returns together.

* DDCC1 (``ddcc_minus``) and DDCC3 (``ddcc``) have node a's resistor cut
  from the 37 kΩ that gives the follower alone its margin to 11.5 kΩ, with
  the same 4.6 pF capacitor behind it. Their loops with 4 pF on X then cross
  at 6.1 to 7.0 MHz with 47 to 53° of margin (run R4), and the filter loop
  that the two cells close through C1, C2, R1 and R2 settles.
* Their Z stages are scaled against X (knob C): DDCC1's Z− at 0.75 (30
  source fingers and a 12-finger mirror) and DDCC3's Z+ at 0.5 (20 source
  and 8 sink fingers). The ratio sets Q and the product the mean of f0.
* DDCC2 (``ddcc_out``) drives R4 alone. N1 peaks at 1.15 times the 100 mV
  input in the VM lowpass, so its class-A branch carries 12 µA. Into a
  resistor there is no dominant pole at X, so node a integrates on 0.51 pF
  with the zero of its 10 kΩ at the 30 MHz crossover aimed for, and its DC
  path is 4.3 MΩ, five times the others', because its sink's gm is lower.

.. list-table:: DDCC2 into R4 = 10 kΩ and 150 fF (run R4)
   :header-rows: 1

   * - corner
     - Idd
     - loop at 10 kHz
     - crossover
     - phase margin
     - β at 10 kHz
     - β at f0
   * - tt
     - 64.1 µA
     - 36.6 dB
     - 19.0 MHz
     - 70.9°
     - 0.9856
     - 0.9818, −12.1°
   * - ss
     - 62.4 µA
     - 35.9 dB
     - 19.0 MHz
     - 68.9°
     - 0.9845
     - 0.9819, −16.0°
   * - ff
     - 66.0 µA
     - 37.2 dB
     - 18.9 MHz
     - 71.6°
     - 0.9863
     - 0.9814, −12.3°

The three cells draw 251.4, 244.7 and 258.7 µA at tt, ss and ff with their
references (run R4), against 303.9 µA at tt for three ``ddcc`` cells before.
The price is paid in the followers of DDCC1 and DDCC3: with 4 pF their β
lags 31° at the tt f0 and 58° at the ss f0 (run R4), against 12° and 19°
with 37 kΩ, and that lag fills the notch.

The benches
-----------

``vm`` (written by benches/vm.py) and ``supply`` follow the definitions of
the specification. Three AC analyses drive VIN1, VIN2 and VIN3 alone and
every case is their sum. f0, Q and the notch come from the one-input case
(VIN1 = VIN3): f0 and Q from the −3 dB points of the bandpass at VOUT3
(eq. 5), and the notch at VOUT1 at that f0. Row 2 holds a second bandpass as
well, the VM bandpass at VOUT1 with VIN2 alone (eq. 1), and the bench
prints its Q under the same name. Its peak is climbed to from the f0 of
VOUT3, because the DDCCs' own loops lift VOUT1 higher between 25 and 55 MHz
than near f0. Where that band does not fall 3 dB on each side of its peak
between 0.5 and 30 MHz, its Q prints as 0, which fails the row and leaves
the run's other figures standing. The f0 reference is eq. (10) on one
replica strip and one replica capacitor unit in the same deck, each with
mult of 10 000, so that the reference is nominal under Monte Carlo. ngspice
drops m on the kit's resistor, whose body is a behavioural resistor, so the
replicas do not use it. The operating point of the AC analyses starts from
the DDCCs' node levels, and the step response starts from a 1 µs ramp of
the supplies: a transient that takes its operating point directly landed on
the kit's false branch with VOUT1 at 2.3 V. During the ramp the X outputs
rise towards VDD before node a has charged, and the first stages slew back.
With ngspice's 10 ns step limit about one run in twenty jumped in one step
from that slewing onto the kit's false branch of xhigh_po (node a of a DDCC
at −0.6 to −0.9 V, held there), so the deck holds the step to 5 ns. Each of
the five samples that had failed that way (24, 25, 26, 29 and 35, under the
default and under tighter trtol or reltol) settles with it, rerun alone,
and the run takes about a third longer. One sample of run S9 still left the
supply with it (see the results). Both bandpasses are read between 0.5 and
30 MHz, because the DDCCs' own loops peak near 80 MHz at VOUT3.

Attempts
--------

Every attempt below changes the cells only, and each was run at the three
corners (run A), with Q read at VOUT3. The filter loop decides first: it
oscillates near 32 MHz with the followers as first sized, and it settles
only once the followers are slowed, which costs f0 and the notch.

.. list-table:: Attempts on the schematic (run A)
   :header-rows: 1

   * - attempt
     - change
     - f0 error (tt / ss / ff)
     - Q
     - notch
     - Idd
     - ring-down
   * - A0
     - three cells of the first sizing
     - −16.6 / −20.9 / −13.3 %
     - 0.80 / 0.77 / 0.83
     - 9.9 / 8.5 / 11.2 dB
     - 304 / 296 / 313 µA
     - diverged at all three
   * - A1
     - DDCC2 of its own for R4 (``ddcc_out``)
     - as A0
     - as A0
     - as A0
     - 271 / 264 / 279 µA
     - diverged at all three; the filter loop oscillates near 32 MHz
   * - A2
     - A1, node a's resistor 12 kΩ in DDCC1 and DDCC3
     - −31.9 / −38.9 / −26.0 %
     - 1.09 / 1.12 / 1.07
     - 8.5 / 7.2 / 10.0 dB
     - as A1
     - 0.0 / 61.6 dB / diverged
   * - A2b, A2c, A2d
     - A1, node a's resistor 10, 8 and 6 kΩ
     - −31.9 to −32.6 / −39.1 to −39.7 / −25.8 to −26.5 %
     - 1.17 to 1.37 / 1.23 to 1.48 / 1.14 to 1.29
     - 7.6 to 11.9 dB
     - as A1
     - 10 kΩ rings at ff (−0.4 dB); 8 and 6 kΩ settle at all three (63.0 to 64.5 dB)
   * - A3
     - A1, Z of DDCC1 ×0.75, of DDCC3 ×1.25
     - −13.4 / −17.9 / −10.0 %
     - 0.93 / 0.88 / 0.97
     - 8.4 / 7.2 / 9.7 dB
     - 271 / 264 / 279 µA
     - diverged at tt and ff, 0.0 dB at ss
   * - A4
     - A2d, Z of DDCC1 ×0.875, of DDCC3 ×0.5
     - −17.6 / −28.7 / −7.5 %
     - 1.35 / 1.51 / 1.23
     - 8.8 / 7.7 / 10.1 dB
     - 255 / 249 / 263 µA
     - 58.9 to 60.4 dB
   * - A5
     - A2, Z of DDCC1 ×0.75, of DDCC3 ×0.5
     - −13.6 / −25.5 / −3.1 %
     - 0.98 / 1.04 / 0.95
     - 6.4 / 5.4 / 7.4 dB
     - 251 / 245 / 259 µA
     - 53.1 to 56.4 dB
   * - A5b
     - A5 with 14 kΩ
     - −10.5 / −22.4 / −0.1 %
     - 0.88 / 0.91 / 0.86
     - 6.2 / 5.3 / 7.3 dB
     - as A5
     - 54.5 / 50.9 dB / diverged at ff
   * - A6
     - A5 with 11 kΩ
     - −14.8 / −26.6 / −4.2 %
     - 1.04 / 1.11 / 1.00
     - 6.5 / 5.5 / 7.5 dB
     - as A5
     - 54.1 to 56.8 dB
   * - A6b (built)
     - A5 with 11.5 kΩ
     - −14.2 / −26.0 / −3.6 %
     - 1.01 / 1.07 / 0.97
     - 6.4 / 5.5 / 7.5 dB
     - as A5
     - 53.5 to 56.3 dB

The attempts show the pull that DR-19 foresaw. A faster follower lags less
at f0 and fills the notch less, but the filter loop then rings, and the
slowest follower that still rings (A2 at tt and ff) already lowers f0 by a
quarter. Knob C moves Q and the mean of f0 as §2 of the architecture says,
but it cannot close the spread of f0 over the corners: the ss corner meets
the slowest followers with the fastest filter (R and C low), and f0 there
stays 22 % or more under eq. (10) in every stable attempt while ff is near
it. The notch never passed 12 dB in any attempt, stable or not. A5 left
Q centred at 0.98 at tt, and its spread over Monte Carlo (0.899 to 1.054
in run S7) put one sample under 0.9, so A6 and A6b moved node a's resistor
in 0.5 kΩ steps: 11 kΩ takes Q over 1.1 at ss, and 11.5 kΩ is the cell as
built.

Results
-------

.. list-table:: Rows on the schematic (run S9)
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - limit
   * - 1 f0 against eq. (10)
     - −14.0 %
     - −26.3 %
     - −3.1 %
     - ±5 %
   * - 2 Q, one-input bandpass at VOUT3
     - 0.996
     - 1.055
     - 0.963
     - 0.9 to 1.1
   * - 2 Q, VM bandpass at VOUT1 (VIN2)
     - 0.762
     - no −3 dB band (0)
     - 0.850
     - 0.9 to 1.1
   * - 3 supply
     - 251.4 µA
     - 244.8 µA
     - 258.7 µA
     - 300 µA
   * - 5 notch
     - 6.3 dB
     - 5.3 dB
     - 7.4 dB
     - 25 dB
   * - stability
     - 56.1 dB
     - 53.2 dB
     - 55.5 dB
     - 40 dB
   * - allpass phase at f0 (stretch)
     - −105.2°
     - −84.3°
     - −124.7°
     - −190 to −170°

.. list-table:: The Monte Carlo twins on the schematic (run S9, 40 samples at tt)
   :header-rows: 1

   * - row
     - least
     - greatest
     - limit
   * - 1 f0 against the nominal eq. (10)
     - −20.8 %
     - −8.2 %
     - ±5 %
   * - 2 Q, one-input bandpass at VOUT3
     - 0.908
     - 1.088
     - 0.9 to 1.1
   * - 2 Q, VM bandpass at VOUT1 (VIN2)
     - no −3 dB band (0) in 5 samples
     - 0.839
     - 0.9 to 1.1
   * - 3 supply
     - 237.7 µA
     - 273.2 µA
     - 300 µA
   * - 5 notch
     - 5.2 dB
     - 7.1 dB
     - 20 dB
   * - stability
     - −100 dB (sample 24, see below)
     - 56.8 dB
     - 40 dB

Row 3 and the stability row are met on the schematic at the three corners,
and row 3 over Monte Carlo too. Row 2 is met at the one-input bandpass at
VOUT3 at the corners and over Monte Carlo, but it fails at the VM bandpass
at VOUT1 (VIN2 alone, eq. 1) at every corner and in every sample. At ss
that response falls less than 3 dB past its peak near f0 and then rises
again, so it has no −3 dB band. Its peak near f0 is 4.3 to 6.0 dB under the
0 dB of eq. (1), and between 25 and 55 MHz it stands 3.4 to 11.1 dB higher
than that peak, over the three corners with the cells as schematics and as
extracted (the vm decks of runs S9 and E1 at the corners, rerun with that
response written out). VIN2 enters at Y1 of DDCC1 and reaches N1 through
DDCC1's follower into C1, and that follower is the slowed one of rows 1 and
5, which lags at f0. We take the rise above about 20 MHz, where the DDCCs'
loops run out of gain, for VIN2's direct path through C1 and the Z− copy;
no bench isolates it yet. With the cells as extracted the VM bandpass gives
Q 0.875 at tt and 0.909 at ff, and still no −3 dB band at ss (run E1).

The stability twin is met by 39 of the 40 samples, which ring down by
54.0 dB or more. The step of sample 24 is stopped with node a of DDCC3
under −0.2 V, on the kit's false branch of xhigh_po. In run S8, before the
cells' redraw, sample 40 did the same during the bench's supply ramp
(VOUT2 at 2.33 V, above the supply, and node a of DDCC1 and DDCC3 at
−0.86 V). Rerun alone with a 2 ns step limit it started cleanly and rang
down by 55.6 dB, but that limit triples the run time of every vm run and
would take CI past its budget, so the row stays open. The row of the
project's own configuration that the start-up needs (DR-16) is not built
yet, and it is the place where power-up itself will be judged.

Rows 1 and 5 have had the three recorded attempts that the procedure asks
for (A3, A4 and A5 on f0, and A2, A4 and A5 on the notch, with the variants
A2b to A2d and A5b), and with the analysis of DR-19 they indicate that the
paper's form with these cells cannot meet them while it is stable: the
stable followers lag 31 to 58° at f0, and the notch needs 3° in all. They
stay open with their best stable figures. Whether they may stand at a
release as out of reach is decided at review. The integrating form, a
block of its own, is the project's route to them. The VM highpass at
100·f0 is −32 to −34 dB instead of 0 dB, because the followers have rolled
off by 400 MHz.

The temperature rows (q_temp and notch_temp, stretch) lost their −40 °C
point when the DDCC's vnc generator was redrawn as two fingers a device of
twice the length for a common centroid (run K1, tt at −40 °C). The vm bench's
operating point there no longer converges by source stepping, and the
transient that ngspice falls back on ends on a state with no bandpass,
while the same deck's supply-ramp transient starts the filter and rings
down by 55.2 dB. With the old one-finger generator the deck gives Q 0.944
at −40 °C. The DDCC alone (ddcc_dc) settles at −40 °C with either
generator, so we take it for the bench's operating point rather than the
circuit, and the crossing runs of the specification at −40 °C will judge it.
Letting ngspice's fallback transient ramp the supplies over 1 µs (optran)
settled that deck when ngspice ran it outside signoff (Q 0.945), but in a signoff
sim of the whole bench it lost tt and four Monte Carlo samples, so the bench
is unchanged. The failing run also costs CI about 9 minutes at the end of
the paper form's spec check.
