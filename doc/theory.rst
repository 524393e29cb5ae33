Theory of the paper's network
=============================

The biquad is the reconstruction of Fig. 1 of "General Mixed-Mode
Single-Output DDCC-based Universal Biquad Filter" (section II), as the
architecture's network table gives it: DDCC1 with a Z− output, DDCC3 and
DDCC2 with Z+, C1 and C2 on X1 and X3, R1 to VIN3, R2 and R4 to VCM and R3 to
VIN1. ``levbiquadlib/theory.py`` holds that network once, as a list of
DDCCs and passives, and both the sympy model and the ngspice deck of the
ideal network are made from it.

Run quoted here:

* run P1: ``make proof`` (``python -m levbiquadlib proof``), 2026-12-25,
  ngspice 45, sympy 1.14. The tests in tests/test_theory.py and
  tests/test_proof.py make the same comparisons in CI.

The model
---------

Each DDCC follows V_X = β1·V_Y1 − β2·V_Y2 + β3·V_Y3 and I_Z = ±α·I_X, where
I_X is the current that leaves X into its load and I_Z the current that
leaves Z into its node. The nodal equations are written at N1, N3 and P;
the X nodes are set by their DDCC, and IOUT is held at VCM through a 0 V
source. In the nonideal model every port has its own α and β (a1, b12 and
so on, as in eqs. (13) to (15)), the Z nodes N1 and N3 have an output
conductance (gz1, gz3), and N1, N3, P, X1 and X3 have a capacitance to VCM.

With ideal DDCCs the model gives eqs. (1) to (9) exactly for every case of
the mode table (sympy simplifies each difference to zero), and VOUT1 − VOUT3
of the one-input case is the allpass of eq. (7). With the parasitics set to
zero its denominator is eq. (16), and ω0 and Q read from it are eqs. (17)
and (18). f0 = 1/(2π·√(R1R2C1C2)) and Q = √(C2R2/(C1R1)) give 3.979 MHz and
1 at R = 10 kΩ and C = 4 pF.

The output conductances do not act alike. gz1 at N1 adds to G1 in the poles
but not in the notch's zero, so it fills the notch (DR-7). gz3 at N3 stands
beside R2 everywhere, in the zero as in the poles, so it retunes f0 and Q
and leaves the notch deep.

lcapy gives a second symbolic solution of the VM lowpass, bandpass and
highpass at VOUT1, built from its own controlled sources, and it equals the
sympy model.

The ideal network in ngspice
----------------------------

``benches/ideal.sp`` is written by ``python -m levbiquadlib proof --deck
benches/ideal.sp``. Each DDCC is a B source for the X voltage, a 0 V source
that senses I_X and an F source that gives ±α·I_X to Z, so it is a bench
element and never part of a signed-off block. The deck holds one copy of the
network for each of the 24 cases of the mode table (the five VM responses
at VOUT1, the four outputs of the one-input case, TAM, CM and TIM with the
allpass at G1 = G2 = G3) and sweeps them in one AC run from f0/100 to
100·f0 with 50 points a decade. The grid sits half a step off f0, because
the ideal notch has a true zero there.

.. list-table:: Ideal network against the sympy model (run P1)
   :header-rows: 1

   * - comparison
     - largest deviation
     - tolerance
   * - magnitude, all 24 responses
     - 2.6·10⁻⁷ dB (the notches, near f0)
     - 0.01 dB
   * - phase, all 24 responses
     - 2.4·10⁻⁷° (the allpasses)
     - 0.1°

The sensitivities are read on the same ideal network from the bandpass at
VOUT3 of the one-input case (eq. 5), with f0 the geometric mean of its −3 dB
points (DR-11) and Q = f0/(f_hi − f_lo), on a grid of 20 000 points a decade
around f0.

.. list-table:: Sensitivities on the ideal network (run P1)
   :header-rows: 1

   * - step
     - f0
     - Q
     - sympy
   * - G1 up 1 %
     - +0.4988 %
     - +0.4988 %
     - +0.4988 % and +0.4988 %
   * - β13 up 1 %
     - +0.0000 %
     - −0.9901 %
     - 0 and −0.9901 % (eq. 21)

Each comparison is held in the tests to its tolerance (0.5 ± 0.05 % for G1
on f0, −1 ± 0.05 % for β13 on Q, and within 0.005 % of the sympy value). The
comparison code fails on missing or garbled ngspice output, and the tests
put a case just past each tolerance.

Not done yet: the transistor-level responses against the nonideal model
with the measured α, β and r_z (eqs. (16) to (18)), and the G1 sensitivity
on the transistor-level block. Both wait for the biquad.
