import math

import pytest
import sympy as sp

from levbiquadlib import theory
from levbiquadlib.theory import s, symbol

C1, C2, R1, R2, R3, R4 = (symbol(name) for name in ("C1", "C2", "R1", "R2", "R3", "R4"))
G1, G2, G3, G4 = 1 / R1, 1 / R2, 1 / R3, 1 / R4
D = s**2 * C1 * C2 + s * C1 * G2 + G1 * G2
D_CM = G3 * D

# the paper's eqs. (1) to (9), one input at a time where an equation has several
PAPER = {
    "vm_highpass": s**2 * C1 * C2 / D,
    "vm_bandpass": -s * C1 * G2 / D,
    "vm_lowpass": G1 * G2 / D,
    "vm_notch": (s**2 * C1 * C2 + G1 * G2) / D,
    "vm_allpass": (s**2 * C1 * C2 - s * C1 * G2 + G1 * G2) / D,
    "simo_notch": (s**2 * C1 * C2 + G1 * G2) / D,
    "simo_highpass": s**2 * C1 * C2 / D,
    "simo_bandpass": s * C1 * G2 / D,
    "simo_lowpass": G1 * G2 / D,
    "tam_highpass": s**2 * C1 * C2 * G4 / D,
    "tam_bandpass": -s * C1 * G2 * G4 / D,
    "tam_lowpass": G1 * G2 * G4 / D,
    "tam_notch": (s**2 * C1 * C2 + G1 * G2) * G4 / D,
    "tam_allpass": (s**2 * C1 * C2 - s * C1 * G2 + G1 * G2) * G4 / D,
    "cm_highpass": s**2 * C1 * C2 * G4 / D_CM,
    "cm_bandpass": -s * C1 * G3 * G4 / D_CM,
    "cm_lowpass": G2 * G3 * G4 / D_CM,
    "cm_notch": (s**2 * C1 * C2 + G2 * G3) * G4 / D_CM,
    "cm_allpass": (s**2 * C1 * C2 - s * C1 * G3 + G2 * G3) * G4 / D_CM,
    "tim_highpass": s**2 * C1 * C2 / D_CM,
    "tim_bandpass": -s * C1 * G3 / D_CM,
    "tim_lowpass": G2 * G3 / D_CM,
    "tim_notch": (s**2 * C1 * C2 + G2 * G3) / D_CM,
    "tim_allpass": (s**2 * C1 * C2 - s * C1 * G3 + G2 * G3) / D_CM,
}


@pytest.mark.parametrize("name", sorted(PAPER))
def test_ideal_network_gives_the_paper_equations(name):
    assert sp.simplify(theory.response(name) - PAPER[name]) == 0


def test_every_case_is_checked():
    assert sorted(PAPER) == sorted(case.name for case in theory.CASES)


def test_allpass_of_eq7_is_vout1_less_vout3():
    difference = theory.response("simo_notch") - theory.response("simo_bandpass")
    assert sp.simplify(difference - PAPER["vm_allpass"]) == 0


def test_current_allpass_needs_equal_conductances():
    # with G1 = G2 = G3 the CM response of case (v) has H(s) H(-s) constant, an allpass (eq. 8)
    equal = {R2: R1, R3: R1}
    response = theory.response("cm_allpass")
    assert s not in sp.simplify(response.subs(equal) * response.subs(equal).subs(s, -s)).free_symbols
    assert s in sp.simplify(response * response.subs(s, -s)).free_symbols


def ideal_parasitics():
    zero = {symbol(f"c{node}"): 0 for node in theory.NODE_CAPACITANCES}
    zero |= {symbol(name): 0 for name in theory.Z_CONDUCTANCES.values()}
    return zero


def test_nonideal_denominator_is_eq16():
    a1, a3, b12, b13, b32 = (symbol(name) for name in ("a1", "a3", "b12", "b13", "b32"))
    eq16 = s**2 + s * G2 * b13 / (C2 * a3 * b32 * b12) + G1 * G2 / (C1 * C2 * a1 * a3 * b12 * b32)
    assert sp.simplify(theory.denominator().subs(ideal_parasitics()) - eq16) == 0


def test_nonideal_omega0_and_q_are_eqs17_and_18():
    a1, a3, b12, b13, b32 = (symbol(name) for name in ("a1", "a3", "b12", "b13", "b32"))
    omega0, q = theory.omega0_and_q()
    eq17 = sp.sqrt(G1 * G2 / (C1 * C2 * a1 * a3 * b12 * b32))
    eq18 = sp.sqrt(a3 * b12 * b32 * G1 * C2 / (a1 * G2 * C1)) / b13
    assert sp.simplify(omega0.subs(ideal_parasitics()) - eq17) == 0
    assert sp.simplify(q.subs(ideal_parasitics()) - eq18) == 0


def test_z_resistance_at_n1_fills_the_notch_and_at_n3_retunes_it():
    # r_z at N1 adds to G1 in the poles only; r_z at N3 stands beside R2 in poles and zero alike
    numerator, denominator = sp.fraction(sp.cancel(theory.response("vm_notch", ideal=False)))
    gz1, gz3 = symbol("gz1"), symbol("gz3")
    assert gz1 not in numerator.free_symbols
    assert gz1 in denominator.free_symbols
    retuned = sp.cancel(theory.response("vm_notch", ideal=False).subs(gz3, 0).subs(R2, 1 / (G2 + gz3)))
    assert sp.simplify(retuned - theory.response("vm_notch", ideal=False)) == 0


def test_f0_and_q_at_the_specification_values():
    f0, q = theory.f0_and_q()
    assert f0 == pytest.approx(3.9789e6, rel=1e-4)
    assert q == pytest.approx(1.0, abs=1e-12)
    # a hand value: 1 / (2 pi 10 kOhm 4 pF)
    assert f0 == pytest.approx(1 / (2 * math.pi * 10e3 * 4e-12))
    assert theory.f0_and_q(r1=40e3)[1] == pytest.approx(0.5)


@pytest.mark.parametrize("argument, value", [("r1", 0), ("r2", -10e3), ("c1", float("nan")), ("c2", "4p"),
                                             ("r1", float("inf"))])
def test_f0_and_q_refuse_non_physical_values(argument, value):
    with pytest.raises(ValueError, match=argument):
        theory.f0_and_q(**{argument: value})


def test_unknown_case_names_the_cases():
    with pytest.raises(KeyError, match="vm_lowpass"):
        theory.response("vm_lowpas")


def test_lcapy_gives_the_same_vm_responses():
    import lcapy

    # Each X is three VCVSs in series, one for each Y, and a 0 V source to VCM whose current
    # runs from its + node, so against the current that leaves X; the Z gains change sign.
    network = """
E1a x1 m1a vin2 0 1
E1b m1a m1b n3 0 -1
E1c m1b x1s n1 0 1
Vx1 x1s 0 0
C1 x1 0 C1
F1 0 n1 Vx1 1
R1 n1 vin3 R1
E3a x3 m3a p 0 1
E3b m3a m3b n1 0 -1
Vx3 m3b 0 0
C2 x3 0 C2
F3 0 n3 Vx3 -1
R2 n3 0 R2
R3 p vin1 R3
"""
    for name, driven in (("vm_highpass", "vin1"), ("vm_bandpass", "vin2"), ("vm_lowpass", "vin3")):
        sources = "".join(f"V{node} {node} 0 s {1 if node == driven else 0}\n" for node in ("vin1", "vin2", "vin3"))
        circuit = lcapy.Circuit(sources + network)
        second = sp.sympify(str(circuit.n1.V(lcapy.s).simplify()), locals={"s": s, "C1": C1, "C2": C2, "R1": R1,
                                                                           "R2": R2, "R3": R3})
        assert sp.simplify(second - theory.response(name)) == 0, name
