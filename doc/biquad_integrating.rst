The integrating biquad on the schematic
=======================================

``Biquad(r=10e3, c=4e-12, vdd=1.4, form="integrating")`` writes the second
block, ``biquad_integrating``. It is the paper's universal biquad wired the
other way round: C1 and C2 sit on the Z outputs of DDCC1 and DDCC2, so each
section integrates, and R1, R2 and R3 sit on the X outputs, so each follower
drives 10 kΩ. DDCC1 is ``ddcc_integrating_minus`` and DDCC2 and DDCC3 are
``ddcc_integrating`` (the integrating DDCC document). The resistors and
capacitors are the paper form's primitives: three straight xhigh_po strips
of 2.85/4.59 µm for each 10 kΩ and 16 MIM units of 11.03 µm for each
4 pF. Two more MIM arrays, the lead capacitors Cp1 across R1 and Cp2 across
R2, are described below. The block has a schematic only so far. Signoff
judges its rows on the schematic with the cells' schematic netlists, and the
area row stays open.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - node
     - use
   * - VDD, VSS, VCM
     -
     - 1.4 V supply and the 0.7 V mid-rail, the return of C1, C2, R2 and R3
   * - IBIAS
     -
     - the three DDCCs' reference pins in one; the bench draws 4.5 µA from VDD
   * - VA
     - Y2 of DDCC1
     - bandpass input, with VE for the notch
   * - VB, VC
     - Y2 and Y3 of DDCC2
     - lowpass input (VB), inverted lowpass input (VC)
   * - VD, VE
     - Y3 and Y2 of DDCC3
     - added to VOUT (VD) or taken from it (VE)
   * - VR
     - the far end of R1
     - held at VCM, or driven with VA and VE for the allpass
   * - VOUT
     - X of DDCC3, into R3
     - voltage output
   * - IOUT
     - Z of DDCC3
     - current output, VOUT over R3

With D(s) = s²R1C1R2C2 + sR2C2 + 1, N1 = [sR2C2·(VA + VR) + VB − VC]/D and
VOUT = N1 − VE + VD. The routings and the tracking errors are in the theory
document. ``Biquad`` takes ``leads=(Cp1, Cp2)`` in farads (0 leaves one
out, up to 2 pF) and refuses them in the paper's form, with the argument
named.

Runs quoted here:

* run J2: ``signoff run signoff/biquad_integrating.toml`` at tt, ss and ff
  (ss with low and ff with high resistors and capacitors) and 40 Monte
  Carlo samples at tt, 2026-12-26. The block's benches run on its schematic
  with the cells' schematic netlists, and the DDCC benches on the cells as
  extracted. CI makes the same run.
* run J1: the same command before the cells' bias rows and vnc generator
  were redrawn for the common centroid (the cells document), in the working
  tree pinned to two cores. It took 970 s, of which the spec check took
  832 s and the Y2 fault 138 s.
* run E2: the vm bench with the cells as extracted, at tt, ss and ff and
  over 40 Monte Carlo samples at tt. It is ``signoff sim`` of the vm bench
  with ``--schematic`` and a configuration outside the repository that
  gives the cells the netlists that signoff extracts from their layouts,
  2026-12-26.
* run B: ``make attempts-integrating`` (benches/integrating/attempts.py),
  the vm and supply benches on the schematic with the committed cell
  netlists and the leads of each attempt, at tt, ss and ff; run G is the
  knob L grid of the same target.
* run T1: the model of the theory document against the vm bench at tt
  (``make characterise``), with α, β and r_z from ``signoff sim
  signoff/biquad_integrating.toml ddcc_ac --schematic --corner tt`` and the
  same for ddcc_char, against the vm run of J1.
* run T2: ``proof.block_g1()`` at tt, as tests/test_proof_integrating.py
  runs it: the vm bench's AC part on the block with R1's strips 1 % shorter
  and R1 measured on a replica of them in the same deck.
* runs X2: scratch studies outside the repository with the committed decks:
  ddcc_alpha under 12 mismatch seeds (``.option seed``) with the cells as
  signed off and with larger sinks, the follower margin of the extracted
  cells with more capacitance on X, and the sizing of node a.

The benches
-----------

The benches are written by benches/integrating/block.py. Every one loads
VOUT with 200 fF to VCM and returns IOUT to VCM through a 0 V source.

* ``vm`` runs one instance. VA and VE are driven together in one AC
  analysis: f0 = √(f_lo·f_hi) and Q = f0/(f_hi − f_lo) come from the −3 dB
  points of the bandpass at N1, and the notch is |H(f0/100)| over |H(f0)|
  at VOUT at that f0. ``alter`` then drives VR as well, and ap_phase_deg is
  the allpass's continuous phase at VOUT at f0 less that at f0/100. Two
  more analyses drive VB alone and VA alone, and the five VM responses and
  the TAM bandpass follow by routing. Row 2 holds the bandpass at VOUT, the
  pin, with VA alone as well, and the bench prints its Q under the same
  name. Its peak is climbed to from N1's f0, and a band that does not fall
  3 dB on each side of the peak between 0.5 and 30 MHz prints Q as 0, a
  fail that leaves the run's other figures standing. The f0 reference is
  1/(2π·R·C) from one replica strip and one replica MIM unit in the same
  deck, each with mult of 10 000, so it is nominal under Monte Carlo. Last,
  a 10 mV step on VA at 0.5 µs: ring_atten_db is the peak-to-peak from 0.2
  to 0.5 µs after the step over that from 2.5 to 3 µs, the lesser of VOUT
  and IOUT.
* ``supply`` is the operating-point current out of VDD with the inputs at
  VCM, IBIAS included.
* ``startup`` is a row of the project's own configuration. VDD and IBIAS
  ramp from zero in 10 µs with VCM at half of VDD, and after 20 µs N1, N2,
  X1, X2, VOUT and node a of each DDCC must sit within 10 mV of the
  operating point.

N1 and N2 have no DC path but the Z outputs, so the operating point is held
by the integrator loops alone. Source stepping from zero ended at tt and ff
with one DDCC off its levels (node a of DDCC3 at 0.09 V, and at −0.68 V on
the kit's false branch of xhigh_po). Each bench therefore starts the search
from the DDCCs' node levels and lets Newton run from there before source
stepping, which found the same point at every corner. The vm bench's step
starts from that point: a 1 µs supply ramp before it jumped onto the false
branch at ss. The start-up bench runs the ramp on its own with a 10 ns step
limit, because with 20 ns the ramp at ss jumped onto the false branch too.

The lead capacitors
-------------------

The followers lag at f0, and the lag adds to each integrator's loop. The
summed lag raises Q: with the cells as signed off and no leads the bandpass
gives Q 1.28, 1.53 and 1.17 at tt, ss and ff and a notch of 10 to 15 dB
(attempt B1). The lag at each corner's f0 is the follower's lag per hertz
times f0. The lag per hertz goes with the MOS corner and with R, because
the loop gain of the class-A X stage is gm times the 10 kΩ, and f0 goes
with R and C. The locked corners pair them against each other,
so the lag at f0 spreads from ss to ff by about 2.4 to 1, Σφ = 1 − 1/Q of
0.35 rad at ss against 0.14 rad at ff.

A MIM across R1 (Cp1) and one across R2 (Cp2) give each integrator a lead
of Cp/C at f0 at every corner (knob L). A lead cancels the lag at one
corner only. The block uses Cp1 = 700 fF (three units) and Cp2 = 325 fF
(one unit), chosen on the schematic from a finer grid than run G's (runs
X2) as a point that keeps Q at N1 inside its row at all three corners, with
about 1.5 % to spare at either end, and 25 dB at tt.

.. list-table:: Knob L, a part of run G
   :header-rows: 1

   * - Cp1 / Cp2
     - Q (tt / ss / ff)
     - f0 error
     - notch
   * - 0 / 0
     - 1.284 / 1.532 / 1.168
     - −0.3 / −1.2 / −0.1 %
     - 10.5 / 5.5 / 14.6 dB
   * - 400 / 400 fF
     - 1.024 / 1.173 / 0.959
     - −1.3 / −0.5 / −2.2 %
     - 25.0 / 13.8 / 25.1 dB
   * - 600 / 400 fF
     - 0.973 / 1.097 / 0.920
     - −2.2 / −0.9 / −3.3 %
     - 26.7 / 17.5 / 19.9 dB
   * - 700 / 300 fF
     - 0.974 / 1.093 / 0.923
     - −2.8 / −1.6 / −3.9 %
     - 26.2 / 18.0 / 19.6 dB
   * - 800 / 300 fF
     - 0.949 / 1.055 / 0.903
     - −2.9 / −1.6 / −4.2 %
     - 24.2 / 20.2 / 18.1 dB

Each lead capacitor loads its follower. ddcc_ac measures DDCC1 and DDCC2 in
their places with 50 fF of wiring and their lead capacitor on X. On the
extracted cells DDCC2 keeps 48.7 to 50.3° with 375 fF, but DDCC1 falls to
39.8 to 43.4° with 750 fF (run J2), under the 45° of its row. The margin of
DDCC1 falls by about 2° for each 100 fF (runs X2), so a lead that keeps 45°
is about 350 fF, and with 350 fF on each side Q is 1.05, 1.21 and 0.98 at
tt, ss and ff and the notch 22.4, 12.6 and 29.4 dB (runs X2). The block
keeps the larger lead, which holds row 1 and row 2 at N1 on the schematic,
and the margin row of DDCC1 stays open. The block's own ring-down settles
by 53.7 dB or more at every corner and in every Monte Carlo sample with it
(run J2).

Results
-------

.. list-table:: The block on the schematic (run J2)
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - Monte Carlo (40 at tt)
     - bar
   * - 1 f0 error
     - −2.65 %
     - −1.39 %
     - −3.85 %
     - −13.2 to +15.5 %, 19 outside
     - ±5 %
   * - 2 Q at N1
     - 0.969
     - 1.088
     - 0.918
     - 0.848 to 1.069, 5 outside
     - 0.9 to 1.1
   * - 2 Q at VOUT (VA alone)
     - 0.977
     - 1.101
     - 0.923
     - 0.859 to 1.075, 5 outside
     - 0.9 to 1.1
   * - 3 supply
     - 234.3 µA
     - 231.2 µA
     - 237.5 µA
     - 228.3 to 241.4 µA
     - 300 µA
   * - 5 notch
     - 26.0 dB
     - 18.1 dB
     - 19.3 dB
     - 24.7 to 36.7 dB
     - 25 dB, 20 dB
   * - stability
     - 60.0 dB
     - 53.7 dB
     - 57.0 dB
     - 56.1 to 61.8 dB
     - 40 dB
   * - start-up
     - 0.00004 mV
     - 0.00006 mV
     - 0.00005 mV
     -
     - 10 mV

.. list-table:: VM responses at VOUT and the TAM bandpass (run J2)
   :header-rows: 1

   * - response
     - read at
     - tt
     - ss
     - ff
     - ideal
   * - lowpass (VB)
     - f0/100
     - −0.11 dB
     - −0.12 dB
     - −0.09 dB
     - 0 dB
   * - bandpass (VA)
     - f0
     - −0.35 dB
     - +0.71 dB
     - −0.91 dB
     - 0 dB
   * - highpass (VA, VB, VE)
     - 10·f0
     - +0.63 dB
     - −0.39 dB
     - +0.16 dB
     - −0.04 dB
   * - notch (VA, VE)
     - f0
     - −26.1 dB
     - −18.2 dB
     - −19.4 dB
     -
   * - allpass (VA, VR, VE)
     - f0
     - −0.58 dB, −184.0°
     - +1.54 dB, −194.0°
     - −1.82 dB, −177.2°
     - 0 dB, −180°
   * - TAM bandpass at IOUT
     - f0
     - 96.6 µS
     - 128.3 µS
     - 78.8 µS
     - 1/R3

The TAM figure follows R3, which is 8.5 kΩ at ss and 11.5 kΩ at ff. The
allpass phase is printed against the stretch row's −190 to −170°, and its
magnitude follows Q.

The supply row holds with 58 µA to spare, and the start-up row at every
corner. The Monte Carlo rows of f0 and Q fail because of the cells' Z
current transfer: α spreads with a sigma of 3.8 % in the Z+ cell and 9.2 %
in the Z− cell (runs X2), since the X and Z sinks are eight fingers of
0.5/0.35 µm and the Z− copy and its mirror are quarter copies of them. f0
goes as √(α1α2) and Q as √(α2/α1), which gives about 5 % of sigma on each.
Sinks of 1/1 µm (the sizing code's ``ws`` and ``ls``) took the sigma to
1.3 % (Z+) and 5.3 % (Z−), but cost DDCC1 about 15° of margin at the same
node-a capacitor (runs X2), so the cells were left as signed off.

Row 2 is read in two places: at N1, where the bench also reads f0 and the
notch, and at VOUT, the pin, with VA alone. At ss both sit near the top bar
on the schematic, and the pin reads higher than N1 (1.101 against 1.088),
so the row fails there. The lead capacitors were chosen on the schematic,
and the cells as extracted lag more at f0. With them Q at ss is 1.118 at
N1 and 1.124 at VOUT, while tt and ff stay inside (0.978 and 0.924 at N1,
run E2). Row 5's Monte Carlo twin is met on the schematic, but not with
the cells as extracted: two of the 40 samples of run E2 fall under 20 dB
at N1's f0 (19.5 and 19.8 dB), the first with its f0 17.8 % above eq. (10)
from the spread of α described above. The extracted netlists draw other
mismatch than the schematic's, so the two runs do not pair sample by
sample. The extracted cells also take the notch at the corners to 25.5,
11.6 and 21.8 dB at tt, ss and ff (run E2).

The model against the transistors
---------------------------------

The theory document's nonideal model takes each DDCC's β of every port
and α at 4.0 MHz from ddcc_ac in its place, r_z at 0.7 V from ddcc_char and
the capacitances into Y1, Y3 and Z on N1 and N2. The lead capacitors and
X's own capacitance are already in α, so they are not added again.

.. list-table:: Model and vm bench at tt (run T1)
   :header-rows: 1

   * - figure
     - model
     - vm bench
   * - f0
     - 3.860 MHz
     - 3.873 MHz
   * - Q
     - 0.960
     - 0.968
   * - notch
     - 25.1 dB
     - 25.9 dB

The model runs with the phases at 4.0 MHz rather than at 3.87 MHz, and with
the capacitances of ddcc_ac at 1 and 10 MHz. With the extracted cells'
α and β (run J1's ddcc_ac) it gives 3.822 MHz, 0.990 and 29.3 dB against
the schematic block.

G1 up 0.996 % moves the block's f0 by +0.582 % and its Q by −0.326 % (run
T2), 0.585 % for 1 %, outside the 0.5 ± 0.05 % of the ideal network. The
lead capacitor across R1 is the cause: its lead is ω·R1·Cp1, so G1 moves
DDCC1's phase as well, and a lag raises f0. Without the lead capacitors the
same step moves f0 by +0.539 % (0.542 % for 1 %) and Q by −0.361 %. The
test of the block as built is kept as an expected failure.

Attempts on the notch
---------------------

Row 5 asks for 25 dB at every corner. Each attempt was run at the three
corners (run B, B4 with cells from the sizing code, without the layout's
dummy devices).

.. list-table:: Attempts on the schematic (run B)
   :header-rows: 1

   * - attempt
     - change
     - f0 error (tt / ss / ff)
     - Q
     - notch
     - ring-down
   * - B1
     - the cells as signed off, no lead capacitors
     - −0.3 / −1.2 / −0.1 %
     - 1.284 / 1.532 / 1.168
     - 10.5 / 5.5 / 14.6 dB
     - 61.3 to 66.0 dB
   * - B2
     - knob L, 700 and 325 fF (the block as built)
     - −2.7 / −1.4 / −3.9 %
     - 0.968 / 1.085 / 0.917
     - 25.9 / 18.4 / 19.2 dB
     - 53.7 to 60.0 dB
   * - B2b
     - knob L, 600 and 400 fF
     - −2.2 / −0.9 / −3.3 %
     - 0.973 / 1.097 / 0.920
     - 26.7 / 17.5 / 19.9 dB
     - 53.9 to 60.0 dB
   * - B2c
     - knob L, 800 and 300 fF
     - −2.9 / −1.6 / −4.2 %
     - 0.949 / 1.055 / 0.903
     - 24.2 / 20.2 / 18.1 dB
     - 53.6 to 59.6 dB
   * - B3
     - node a's capacitor on a MIM, knob L 750 and 500 fF
     - −2.1 / −0.4 / −3.2 %
     - 0.949 / 1.023 / 0.911
     - 25.5 / 21.9 / 19.6 dB
     - 52.4 to 59.4 dB
   * - B4
     - node a's capacitor cut from 380 to 170 fF, knob L 200 and 100 fF
     - −1.9 / −0.7 / −2.4 %
     - 1.020 / 1.075 / 0.993
     - 25.1 / 18.3 / 29.2 dB
     - 53.3 to 66.4 dB

No attempt reaches 25 dB at ss and ff together. The notch at each corner
is deepest for its own lead, because the lag it must cancel spreads over
the corners while a lead of Cp/C does not. B3 makes the lag follow C inside
the follower and narrows the spread by about a quarter, and B4 shrinks the
lag itself, but with 170 fF at node a the followers keep only 20 to 25° of
margin (runs X2). The grid of run G holds no point with 25 dB at ss and
ff. The best least notch there is 18.8 dB (700 and 350 fF).

What would close the row is a follower whose lag at f0 does not move with
the corner, or one that lags far less. Two routes are open and neither is
built: X and Z sinks degenerated by xhigh_po, so that the X stage's gain no
longer follows R, together with node a's capacitor on a MIM and input pairs
set by their degeneration, which would make the follower's speed follow
1/(RC) like f0; or a follower with two integrating stages at f0. Both
change the cells and their layout.

Known weaknesses
----------------

* Rows 1 and 2 fail over Monte Carlo through the spread of α (see Results).
* With the DDCC cells as extracted, Q at ss is over 1.1 at N1 and at VOUT,
  so row 2 already fails before the layout, and VOUT, the pin, reads higher
  than N1 at ss (see Results).
* Row 5's Monte Carlo twin fails with the cells as extracted (see Results).
* G1's sensitivity on the block is 0.585 % for 1 % with the lead capacitors
  (run T2).
* The notch fails at ss and ff (attempts above), and DDCC1's margin row
  fails with the lead capacitor that holds Q.
* The phase budget of the integrating form, leads and lags under 2.5° at
  f0, is not met. DDCC1 nets +2.5° and DDCC2 −3.0° at 4.0 MHz on the
  extracted cells with their lead capacitors at tt (run J2), and the lag at f0
  moves by several degrees from ss to ff.
* The class-A X stages carry 18 µA, and the allpass at 200 mVpp asks about
  20 µA of X1 and X2 at f0 (the integrating DDCC document).
