Theory of the biquad's networks
===============================

The biquad is the reconstruction of Fig. 1 of "General Mixed-Mode
Single-Output DDCC-based Universal Biquad Filter" (section II), as the
architecture's network table gives it: DDCC1 with a Z− output, DDCC3 and
DDCC2 with Z+, C1 and C2 on X1 and X3, R1 to VIN3, R2 and R4 to VCM and R3 to
VIN1. ``levbiquadlib/theory.py`` holds that network once, as a list of
DDCCs and passives, and both the sympy model and the ngspice deck of the
ideal network are made from it.

Runs quoted here:

* run P1: ``make proof`` (``python -m levbiquadlib proof``), 2026-12-25,
  ngspice 45, sympy 1.14. The tests in tests/test_theory.py and
  tests/test_proof.py make the same comparisons in CI.
* run P2: ``make proof``, which now runs ``python -m levbiquadlib proof``
  and ``python -m levbiquadlib proof --form integrating``, 2026-12-26,
  ngspice 45, sympy 1.14. Its paper's-form half repeats the figures of run
  P1 exactly. tests/test_theory_integrating.py and
  tests/test_proof_integrating.py make the integrating form's comparisons
  in CI.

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

The integrating form
--------------------

The integrating form (``biquad_integrating``) wires the same three DDCCs
with the capacitors on Z and the resistors on X, as the architecture, §10
The integrating form, describes. DDCC1 and DDCC2 each integrate their X
current onto a capacitor, and DDCC3 only forms the output from N1 and the
inputs. ``theory.INTEGRATING`` holds this network beside ``theory.PAPER``,
and every model call takes ``form="integrating"`` to use it.

.. list-table:: The integrating network
   :header-rows: 1

   * - element
     - Y1
     - Y2
     - Y3
     - X
     - Z
   * - DDCC1 (Z−)
     - N1
     - VA
     - N2
     - X1, R1 to VR
     - N1, C1 to VCM
   * - DDCC2 (Z+)
     - N1
     - VB
     - VC
     - X2, R2 to VCM
     - N2, C2 to VCM
   * - DDCC3 (Z+)
     - N1
     - VE
     - VD
     - VOUT, R3 to VCM
     - IOUT

With ideal DDCCs the nodal equations at N1 and N2 give

   V(N1) = [s·R2C2·(VA + VR) + VB − VC] / D(s),  D(s) = s²·R1C1R2C2 + s·R2C2 + 1,

and VOUT = V(N1) − VE + VD, with IOUT = VOUT/R3 returned to VCM through a
0 V source. f0 is that of the paper's form, and Q = √(R1C1/(R2C2)) is its
inverse. At 10 kΩ and 4 pF they are again 3.979 MHz and 1.

.. list-table:: Routings of the integrating form (each also at IOUT, divided by R3)
   :header-rows: 1

   * - response
     - inputs driven
     - VOUT with ideal DDCCs
   * - lowpass
     - VB
     - 1/D
   * - bandpass
     - VA
     - s·R2C2/D
   * - highpass
     - VA, VB, VE
     - −s²·R1C1R2C2/D
   * - notch
     - VA, VE
     - −(s²·R1C1R2C2 + 1)/D
   * - allpass
     - VA, VR, VE
     - −(s²·R1C1R2C2 − s·R2C2 + 1)/D

The vm bench drives VA and VE together and reads f0 and Q from the
bandpass at N1, while VOUT carries the notch of the same run. That read
point is a case of its own in the model (``n1_bandpass``).

The nonideal model
~~~~~~~~~~~~~~~~~~

Every port has its own α and β (a1, b11 to b13 and so on, with the names of
the paper's model), N1 and N2 have the Z output conductances gz1 and gz2,
and N1, N2, X1, X2 and VOUT have a capacitance to VCM. A capacitance on X
draws X current, and the Z copy passes it on to the integrator. It acts
as a lead on that integrator, as α's own lead does. Cp1 across R1 and Cp2
across R2 are optional leads that the design can use. They are 0 unless
given and appear in the nonideal model only.

With the capacitances at zero the monic denominator is

   s² + s·[(gz1 + α1β11·G1)/C1 + gz2/C2] + [α1α2β13β21·G1G2 + gz2·(gz1 + α1β11·G1)]/(C1C2),

so with r_z infinite

   ω0² = α1α2β13β21/(R1C1R2C2),  Q = √(R1C1/(R2C2)) · √(α1α2β13β21)/(α1β11).

The architecture writes this loosely with one α and β a DDCC. In full,
β13 and β21 set the loop and β11 alone sets the damping. The
sensitivities follow directly. G1 up 1 % moves f0 by +0.5 % and Q by
−0.5 %, and β21 up 1 % moves f0 and Q by +0.5 % each.

Unlike the paper's form, both output conductances fill the notch. At equal
elements gz1 leaves a residue of R1·gz1 at f0, and gz2 leaves about
√2·R·gz2 because it moves ω0 as well. An r_z of 1 MΩ against 10 kΩ limits
the notch to 40 dB and 37 dB respectively. The node capacitances cN1 and
cN2 add to C1 and C2 and retune f0 without filling the notch.

Phase at f0
~~~~~~~~~~~

For the comparison with the transistor schematic,
``theory.integrating_f0_q(values)`` takes α and β as complex numbers (the
magnitude and phase measured at f0, held over frequency) together with r_z,
the node and X capacitances, R1, R2, C1 and C2, and optionally Cp1 and Cp2.
It reads the nonideal bandpass at N1 as the vm bench does, with f0 the
geometric mean of the −3 dB points and Q = f0/(f_hi − f_lo), on 20 000
points a decade over a decade either side of f0. It also gives the notch
depth at VOUT, the magnitude at f0/100 over that at f0 in dB. A missing,
non-finite or unknown figure and a non-positive R or C raise ValueError
naming the figure.

We take ψ, θ and φ as the phases of α1β12 (VA's path), α1β11 (the damping)
and α1β13α2β21 (the loop), negative for a lag, and k = 1/√(1 + 1/(4Q0²)).
To first order the model gives

   1/Q ≈ 1/Q0 + (2 − 1/k)·φ,  residue at f0 ≈ √((ψ − (1 − k)·θ − k·φ/2)² + Q²·φ²).

At high Q, k tends to 1 and 1/Q ≈ 1/Q0 + φ. At Q0 = 1 the factor 2 − 1/k is
0.88, because the loop's phase term in D(jω)/(jω) falls as 1/ω across the
band and the −3 dB points of a wide band see less of it. A lag of 1° on
each DDCC moves 1/Q by −0.031 and not −0.035. With a lag φ1 on every
path of DDCC1 and φ2 on DDCC2 the residue is
√(k²·(φ1 − φ2)²/4 + Q²·(φ1 + φ2)²), which the sum of the two lags
dominates. The shorter rule √(φ1² + Q²·(φ1 + φ2)²) matches the first-order
form only for a lag on β11 and β13 alone with φ1 = φ2 at Q0 = 1. The tests
hold the first-order forms to 3 % for lags of 1 and 2° at Q0 of 0.5, 1
and 2.

Cp2 with ω0·R2·Cp2 = tan 1° takes Q from 1.016 back to within 0.5 % of 1
for 1° of lag on α2, and the tests hold that as well.

The ideal integrating network in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/ideal_integrating.sp`` is written by ``python -m levbiquadlib
proof --form integrating --deck benches/ideal_integrating.sp`` with the
same bench DDCC as the paper's deck. It holds one copy of the network for
each of the 11 cases (five at VOUT, five at IOUT and the bandpass at N1)
and sweeps them in one AC run from f0/100 to 100·f0 with 50 points a
decade, half a step off f0.

.. list-table:: Ideal integrating network against the sympy model (run P2)
   :header-rows: 1

   * - comparison
     - largest deviation
     - tolerance
   * - magnitude, all 11 responses
     - 2.6·10⁻⁷ dB (the notches, near f0)
     - 0.01 dB
   * - phase, all 11 responses
     - 2.4·10⁻⁷° (the allpasses)
     - 0.1°

The sensitivities are read from the bandpass at N1 with VA and VE driven,
on 20 000 points a decade around f0, as for the paper's form.

.. list-table:: Sensitivities on the ideal integrating network (run P2)
   :header-rows: 1

   * - step
     - f0
     - Q
     - sympy
   * - G1 up 1 %
     - +0.4988 %
     - −0.4963 %
     - +0.4988 % and −0.4963 %
   * - β21 up 1 %
     - +0.4988 %
     - +0.4988 %
     - +0.4988 % and +0.4988 %

The tests hold G1 on f0 and β21 on Q to 0.5 ± 0.05 % and every step to
within 0.005 % of the sympy value.

What the form gives up
~~~~~~~~~~~~~~~~~~~~~~

The allpass takes its bandpass term from two paths, VA through β12 and VR
straight onto R1. Its weight is 1 + β12 where the poles ask for 2β. With
every β equal the allpass gain is 1 at f0 but β at DC and far above f0, so
β = 0.99 leaves a step of 0.09 dB. The paper's form takes that weight from
β11/β13 of one DDCC, and those track. The form has no current inputs and
therefore no current-mode or TIM responses and no current-mode allpass.

The transistor-level bandpass and notch of ``biquad_integrating`` are held
against ``integrating_f0_q()`` with the measured α, β and r_z at tt in the
integrating biquad document (run T1), and so is G1's sensitivity on the
transistor-level block (run T2).
