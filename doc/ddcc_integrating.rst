The integrating form's DDCC
===========================

The integrating form of the biquad wires the same mixed-mode network with
its capacitors on Z and its resistors on X, so each follower drives 10 kΩ
instead of 4 pF. ``ddcc_integrating`` (Z+, DDCC2 and DDCC3 of that form) and
``ddcc_integrating_minus`` (Z−, DDCC1) are the cells for that load. They are
made by the same sizing code and assembler as the first cells, from one
sizing (``integrating_cells()`` in levbiquadlib/blocks/ddcc.py), and they
follow V(X) = V(Y1) − V(Y2) + V(Y3) with I(Z) = ±α·I(X) from the 1.4 V
supply and a 1.5 µA IBIAS reference drawn from VDD.

Runs quoted here:

* run I1: ``signoff run signoff/biquad_integrating.toml`` on the extracted
  cells as committed, at tt, ss and ff (ss with low and ff with high
  resistors and capacitors) and 40 Monte Carlo samples at tt, 2026-12-25,
  in .ci/run on a clean clone pinned to two cores. CI makes the same run.
* run RI1: the integrating sizing report (``make sizing``, written to
  doc/ddcc_integrating_sizing.txt), schematic level.
* runs X1: the sizing study on the schematic, one knob at a time, with the
  follower, opened-loop and r_z decks of benches/sizing/ and X into 10 kΩ
  with 50 or 250 fF. The Monte Carlo figures of the study are
  ``signoff sim`` of the row-6 deck on the schematic, 40 samples. The
  runner was a scratch script outside the repository; the decks and the
  sizing code are the committed ones.

Circuit
-------

The core is the first DDCC's: two native split-tail input pairs with 30 kΩ
between their sources, a PMOS folded cascode onto a degenerated NMOS mirror,
node a driving class-A X and Z stages, and in the Z− cell a quarter copy of
the X sink mirrored 1:4 into Z−. Node a integrates on an NMOS gate capacitor
behind a resistor, with a long resistor from the capacitor to node b as its
DC path. What changes for the resistive load is listed below.

.. list-table::
   :header-rows: 1

   * - part
     - first cells (``ddcc``, ``ddcc_minus``)
     - integrating cells
   * - X and Z stages
     - 30 µA, cascode fingers half the source's
     - 18 µA, as many cascode fingers as source fingers
   * - PMOS current sources
     - 2/1 µm fingers
     - 4/2 µm fingers
   * - PMOS cascodes
     - L 0.5 µm
     - L 1 µm
   * - native input devices
     - 16 fingers of 6/0.9 µm
     - 8 fingers of 6/0.9 µm
   * - folded mirror
     - 12 fingers of 1/1 µm a side
     - 8 fingers a side
   * - fold sources
     - 22 fingers of 3/6 µm a side
     - 22 fingers of 3/3 µm a side
   * - node a
     - 4.6 pF behind 37 kΩ (11.5 kΩ in the biquad), 860 kΩ to node b
     - 380 fF behind 20 kΩ, 4.39 MΩ to node b
   * - floorplan
     - input pairs below the NMOS region
     - input pairs between the NMOS region and the PMOS cascodes, beside
       the fold

Into 10 kΩ the loop is node a's integrator (crossover about 40 to 58 MHz)
with the zero of its 20 kΩ near 21 MHz, and the pole of X at 10 kΩ against
its capacitance (about 60 MHz with VOUT's 200 fF). The fold nodes and node b
come next, so they were moved up. In the study (tt, 300 fF on X, 170 fF at
node a) half the input fingers, shorter input devices, twice the fold
cascode's current and a mirror of 4 fingers took the margin from 6 to 35°
together, and to 11 to 18° each alone (runs X1). More fold current and the
smaller mirror raised the X offset's sigma from 3.5 mV to between 5 and
9 mV, because the
mirror's degeneration falls with its current and the degenerated pairs have
only about 23 µS a side to refer a current error against. The cell keeps
the first cell's fold current and a mirror of 8 fingers (3.5 mV on the
schematic, runs X1).

Extraction cost the first drawing about 14° at ss with 250 fF on X, mostly
through 123 and 146 fF of wiring on the two fold nodes, 27 fF of it between
them. Half-length fold sources and the pairs drawn beside the fold took
those to 86 and 100 fF, and 380 fF at node a with a 20 kΩ zero brought the
margin back above 50°. The lag at f0 grows with that capacitor, by about 0.7° at 5.4 MHz for
each 30 fF.

The Z output resistance is set at 0.95 V, where the PMOS source and its
cascode share 0.45 V. Twice as long sources and as many cascode fingers as
source fingers raised r_z there from about 620 kΩ to 1.24 MΩ at ff on the
schematic (runs X1).

Figures on the extracted cells
------------------------------

Each place of the integrating form has its own load on X: DDCC1 and DDCC2
drive 10 kΩ with 50 fF of wiring beside the cell's own capacitance, DDCC3
drives VOUT's 10 kΩ with 250 fF (the wiring and the 200 fF load). The phase
margin is read back from the closed follower as loop = β/(1 − β). Run I1
was made before the block had its lead capacitors. ddcc_ac now loads DDCC1
and DDCC2 with them as well (750 and 375 fF in all), and those figures are
in the integrating biquad document (run J1 there).

.. list-table:: Run I1
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - bar
   * - phase margin, DDCC1 / DDCC2 (50 fF)
     - 63.1 / 64.4°
     - 63.5 / 64.5°
     - 60.7 / 62.3°
     - 45°
   * - phase margin, DDCC3 (250 fF)
     - 52.7°
     - 51.9°
     - 51.9°
     - 45°
   * - β1, β2, β3 at DC (Z+ cell)
     - 0.990, 0.992, 0.990
     - 0.990, 0.991, 0.991
     - 0.991, 0.991, 0.991
     - within 2 % of 1
   * - least r_z over 0.45 to 0.95 V (Z+ / Z−)
     - 1.41 / 1.40 MΩ
     - 1.52 / 1.51 MΩ
     - 1.27 / 1.27 MΩ
     - 920 kΩ
   * - X offset (row 6)
     - 0.62 mV
     - 1.32 mV
     - −0.06 mV
     - ±15 mV
   * - gm kept at ±225 mV (least of 0.45, 0.7 and 0.95 V)
     - 0.80
     - 0.70
     - 0.87
     - 0.5
   * - supply, Z+ / Z− cell, IBIAS included
     - 75.2 / 83.7 µA
     - 74.3 / 82.7 µA
     - 76.3 / 84.9 µA
     -

Over the 40 Monte Carlo samples at tt the X offset of ``ddcc_integrating``
runs from −10.5 to +8.0 mV, with a mean of 0.65 mV and a sigma of 4.7 mV
(run I1). The Y2 half-width fault (tests/faults/y2_half_width.patch, rebuilt
with ``make views``) makes offset_mc fail, which the faults check of run I1
shows. The r_z bar is 80 times R at the high resistor corner, where
xhigh_po is 15 % above its typical sheet (11.5 kΩ). The three cells as they
sit in the block draw 231 to 238 µA at the corners on the schematic, 62 to
69 µA under row 3 (run RI1).

Characterisation
----------------

ddcc_ac reads β and α in each place. α is the Z current over the current
into the 10 kΩ, so it carries the lead of the current that X's capacitance
takes, which the Z copy passes on to the integrating capacitor. The net
phase is β1 plus α, what each place adds to its integrator. All figures are
run I1.

.. list-table:: β1 and α at the tt f0 (4.0 MHz) and the ss f0 (5.4 MHz), tt
   :header-rows: 1

   * - place
     - β1 at 4.0 MHz
     - β1 at 5.4 MHz
     - α at 4.0 / 5.4 MHz
     - net at 5.4 MHz
     - β1 at 100 MHz / 1 GHz
   * - DDCC1 (Z−, 50 fF)
     - −0.17 dB, −8.2°
     - −0.23 dB, −10.9°
     - +1.2 / +1.6°
     - −9.3°
     - −9.9 dB, −171° / −35.2 dB
   * - DDCC2 (Z+, 50 fF)
     - −0.17 dB, −8.5°
     - −0.23 dB, −11.4°
     - +2.2 / +3.0°
     - −8.4°
     - −10.2 dB, −173° / −35.0 dB
   * - DDCC3 (Z+, 250 fF)
     - −0.11 dB, −8.6°
     - −0.12 dB, −11.6°
     - +5.1 / +6.8°
     - −4.8°
     - −16.1 dB, −193° / −41.7 dB

At 5.4 MHz the net phase of DDCC1 is −9.3, −9.3 and −9.4° and of DDCC2
−8.4, −8.2 and −8.6° at tt, ss and ff (run I1), so the follower's speed
barely moves with the corner. At each corner's own f0 the lag scales with
f0 instead, from about −5.5° at ff (3.1 MHz) to −9.3° at ss. The first −3 dB
frequency of β is 60 to 71 MHz in DDCC1 and DDCC2 and 49 to 54 MHz in DDCC3.
The capacitance into Y1 is 62 to 64 fF, into Y2 65 to 70 fF and into Y3 46
to 53 fF with the loop closed, and into Z 45 to 54 fF at 10 MHz (run I1).

ddcc_alpha gives α over ±15 µA: 1.000 for the Z+ cell and 0.993 to 0.994
for the Z− cell, whose chords run from 0.982 to 1.000 (run I1). ddcc_char
gives β at 0.7 V of 0.989 to 0.992 for every Y at every corner, and its
extremes while X moves from 0.45 to 0.80 V.

The sizing report (run RI1) holds each kind of figure against a hand
estimate at tt: the opened loop's crossover reads 0.85 to 0.89 of the hand
loop, its margin 0.80 to 0.83, 1 − β at DC 1.00 of the hand loop gain, β's
lag at 4 MHz 1.08 to 1.10, α's lead 0.73 to 1.24 of the current that the
load's and the cell's own X capacitance take (45 fF in the hand estimate), gm kept 0.95
of the hand pair and the supply 0.95 of the mirror ratios. The tables' r_z reads
about twice the simulated one, because the tables take gds at 0.4 V and the
PMOS sources sit at about 0.24 V; tests/test_integrating.py holds the
simulated r_z against the same formula with the operating point's gm and
gds instead.

Area by region
--------------

The cells are drawn in the first cells' one-column floorplan. The regions'
bounding boxes, rings included, are these (µm²).

.. list-table::
   :header-rows: 1

   * - region
     - ``ddcc_integrating``
     - ``ddcc_integrating_minus``
   * - node a's capacitor
     - 104
     - 104
   * - resistors (4.39 MΩ at node a, 30 kΩ between the sources, the mirror's 20 kΩ)
     - 1 742
     - 1 742
   * - NMOS sinks, mirror, tails and generators
     - 1 396
     - 1 625
   * - input pairs
     - 493
     - 493
   * - PMOS cascodes, family and X and Z sources
     - 1 326
     - 1 557
   * - fold sources
     - 1 019
     - 1 019
   * - cell (bounding box)
     - 8 631
     - 10 266

The NMOS and fold regions grew by about 140 and 31 µm² when their bias rows were
redrawn with a common centroid (the vnc generator on a line of its own, and
split end units in the tail reference, the bias family and the first fold
row), which took the cells from 8 489 and 10 100 µm². About 30 % of each box
is left between the regions of uneven width. The
resistor region is the largest, mostly node a's 4.39 MΩ DC path, which
holds β at DC (dc_gain 200).

Known weaknesses
----------------

* The class-A X stage carries 18 µA, so X follows into 10 kΩ from about
  250 mV below mid-rail to 170 mV above it (at ss X stops at 0.87 V). The VM allpass of
  the integrating form at 200 mVpp asks about 20 µA of X1 and X2 at f0, so
  it clips there. Rows 1 to 5 are small-signal; the thd_f0 stretch row
  will show it once the block's benches exist.
* The net lag at 5.4 MHz is −9.3° for DDCC1 and −8.4° for DDCC2, far over
  the 1° and 1.5° that the integrating form's notch allows each
  integrator. The cell's speed is held by the fold nodes' wiring and by
  the offset that more fold current brings, so the block adds a lead
  capacitor to each integrator (the integrating biquad document).
* The Z current transfer spreads under mismatch with a sigma of 3.8 % (Z+)
  and 9.2 % (Z−), because the X and Z sinks and the Z− copy are small
  (runs X2 of the integrating biquad document).
* The X offset's sigma is 4.7 mV on the extracted cell against 3.5 mV on
  the schematic, which leaves about 3.2 sigma to row 6.
* The cells are 8 631 and 10 266 µm², against the 5 000 to 5 500 µm² that
  the block's area row needs of each DDCC.
