import cmath
import math

import pytest
import sympy as sp

from levbiquadlib import theory
from levbiquadlib.theory import INTEGRATING, s, symbol

C1, C2, R1, R2, R3 = (symbol(name) for name in ("C1", "C2", "R1", "R2", "R3"))
VA, VB, VC, VD, VE, VR = (sp.Symbol(name) for name in ("VA", "VB", "VC", "VD", "VE", "VR"))
K = R1 * C1 * R2 * C2
D = s**2 * K + s * R2 * C2 + 1

ROUTINGS = {
    "vm_lowpass": 1 / D,
    "vm_bandpass": s * R2 * C2 / D,
    "vm_highpass": -s**2 * K / D,
    "vm_notch": -(s**2 * K + 1) / D,
    "vm_allpass": -(s**2 * K - s * R2 * C2 + 1) / D,
    "n1_bandpass": s * R2 * C2 / D,
}
ROUTINGS |= {name.replace("vm_", "tam_"): ROUTINGS[name] / R3 for name in list(ROUTINGS) if name.startswith("vm_")}


def response(name, ideal=True):
    return theory.response(name, ideal, form="integrating")


def zero(*keep):
    return {symbol(name): 0 for name in INTEGRATING.parasitics() if name not in keep}


@pytest.mark.parametrize("name", sorted(ROUTINGS))
def test_ideal_network_gives_each_routing(name):
    assert sp.simplify(response(name) - ROUTINGS[name]) == 0


def test_every_case_is_checked():
    assert sorted(ROUTINGS) == sorted(case.name for case in INTEGRATING.cases)


def test_nodes_with_every_input():
    nodes = theory.solve(form="integrating")
    n1 = (s * R2 * C2 * (VA + VR) + VB - VC) / D
    assert sp.simplify(nodes["N1"] - n1) == 0
    assert sp.simplify(nodes["VOUT"] - (n1 - VE + VD)) == 0
    assert sp.simplify(nodes["IOUT"] - (n1 - VE + VD) / R3) == 0


def test_nonideal_omega0_and_q():
    a1, a2, b11, b13, b21 = (symbol(name) for name in ("a1", "a2", "b11", "b13", "b21"))
    omega0, q = theory.omega0_and_q(form="integrating")
    loop = a1 * a2 * b13 * b21
    assert sp.simplify(omega0.subs(zero()) ** 2 - loop / K) == 0
    assert sp.simplify(q.subs(zero()) - sp.sqrt(R1 * C1 / (R2 * C2)) * sp.sqrt(loop) / (a1 * b11)) == 0


def test_output_conductances_in_the_denominator():
    a1, a2, b11, b13, b21 = (symbol(name) for name in ("a1", "a2", "b11", "b13", "b21"))
    gz1, gz2 = symbol("gz1"), symbol("gz2")
    expected = (s**2 + s * ((gz1 + a1 * b11 / R1) / C1 + gz2 / C2)
                + (gz2 * (gz1 + a1 * b11 / R1) + a1 * a2 * b13 * b21 / (R1 * R2)) / (C1 * C2))
    found = theory.denominator(form="integrating").subs(zero("gz1", "gz2"))
    assert sp.simplify(found - expected) == 0


def test_denominator_stays_second_order_with_every_parasitic():
    assert sp.Poly(theory.denominator(form="integrating"), s).degree() == 2
    assert {"cX1", "cN2", "Cp1", "Cp2"} <= {str(item) for item in theory.denominator(form="integrating").free_symbols}


def test_leads_are_in_the_nonideal_model_only():
    assert not {"Cp1", "Cp2"} & {str(item) for item in theory.solve(form="integrating")["N1"].free_symbols}


def test_allpass_weight_is_one_plus_beta():
    # every beta at b: the gain is 1 at f0 but b at DC, where the paper's form keeps b11/b13
    b = sp.Symbol("b", positive=True)
    gains = {symbol(name): (b if name.startswith("b") else 1) for name in INTEGRATING.gains()}
    allpass = response("vm_allpass", ideal=False).subs(zero()).subs(gains)
    omega0 = 1 / sp.sqrt(K) * b
    assert sp.simplify(allpass.subs(s, 0) + b) == 0
    assert sp.simplify(sp.Abs(allpass.subs(s, sp.I * omega0)) - 1) == 0


def test_f0_and_q_of_the_integrating_form():
    f0, q = theory.f0_and_q(form="integrating")
    assert f0 == pytest.approx(1 / (2 * math.pi * 10e3 * 4e-12))
    assert q == pytest.approx(1.0)
    assert theory.f0_and_q(r1=40e3, form="integrating")[1] == pytest.approx(2.0)


def test_unknown_form_and_case_fail():
    with pytest.raises(KeyError, match="integrating"):
        theory.response("vm_notch", form="integrated")
    with pytest.raises(KeyError, match="n1_bandpass"):
        theory.response("cm_allpass", form="integrating")


def test_paper_calls_keep_the_paper():
    assert theory.response("vm_lowpass") == theory.response("vm_lowpass", form="paper")
    assert theory.CASES is theory.PAPER.cases


# The evaluator with measured figures

IDEAL = {name: 1.0 for name in INTEGRATING.gains()} | {name: 0.0 for name in INTEGRATING.parasitics()}
IDEAL |= {"R1": 10e3, "R2": 10e3, "C1": 4e-12, "C2": 4e-12}
DEGREE = math.pi / 180


def with_lags(lags, r1=10e3):
    values = IDEAL | {"R1": r1}
    for name, angle in lags.items():
        values[name] = values[name] * cmath.exp(1j * angle)
    return values


def residue(figures):
    return 10 ** (-figures.notch_db / 20)


def test_ideal_figures():
    figures = theory.integrating_f0_q(IDEAL)
    assert figures.f0 == pytest.approx(3.9789e6, rel=1e-4)
    assert figures.q == pytest.approx(1.0, abs=1e-6)
    assert figures.notch_db > 120


def test_lag_on_each_loop_against_the_small_angle_formula():
    # phi1 on b11 and b13, phi2 on b21, both 1 degree of lag, at Q0 = 1
    phi1 = phi2 = -DEGREE
    figures = theory.integrating_f0_q(with_lags({"b11": phi1, "b13": phi1, "b21": phi2}))
    assert residue(figures) == pytest.approx(math.sqrt(phi1**2 + figures.q**2 * (phi1 + phi2) ** 2), rel=0.1)
    assert figures.q > 1


def predicted(values, q0, q):
    """First order in the lags: the notch residue at the read f0 and 1/Q - 1/Q0.

    psi is the lag of VA's path (a1 b12), theta of the damping (a1 b11) and phi of the loop
    (a1 b13 a2 b21). The -3 dB points weigh phi by k = 1/sqrt(1 + 1/(4 Q0^2)), 1 at high Q.
    """
    psi = cmath.phase(values["a1"] * values["b12"])
    theta = cmath.phase(values["a1"] * values["b11"])
    phi = cmath.phase(values["a1"] * values["b13"] * values["a2"] * values["b21"])
    k = 1 / math.sqrt(1 + 1 / (4 * q0**2))
    return math.hypot(psi - (1 - k) * theta - k * phi / 2, q * phi), (2 - 1 / k) * phi


@pytest.mark.parametrize("lags", [
    {"a1": -DEGREE, "a2": -DEGREE},
    {"a1": -DEGREE},
    {"a2": -DEGREE},
    {"b11": -DEGREE, "b13": -DEGREE, "b21": -2 * DEGREE},
    {"b11": -2 * DEGREE, "b13": -2 * DEGREE, "b21": -DEGREE},
])
@pytest.mark.parametrize("q0", [0.5, 1.0, 2.0])
def test_lags_against_the_first_order_model(lags, q0):
    values = with_lags(lags, r1=10e3 * q0**2)
    figures = theory.integrating_f0_q(values)
    notch, inverse_q = predicted(values, q0, figures.q)
    assert residue(figures) == pytest.approx(notch, rel=0.03)
    assert 1 / figures.q - 1 / q0 == pytest.approx(inverse_q, rel=0.03)


def test_loop_lag_moves_one_over_q_by_its_angle_at_high_q():
    phi1 = phi2 = -DEGREE
    figures = theory.integrating_f0_q(with_lags({"a1": phi1, "a2": phi2}, r1=160e3))
    assert 1 / figures.q - 1 / 4 == pytest.approx(phi1 + phi2, rel=0.1)


def test_lead_across_r2_restores_q():
    # 1 degree of lag on DDCC2, cancelled at f0 by Cp2 with omega0 R2 Cp2 = tan(1 degree)
    lagging = with_lags({"a2": -DEGREE})
    cp2 = math.tan(DEGREE) / (2 * math.pi * 3.9789e6 * 10e3)
    assert theory.integrating_f0_q(lagging).q == pytest.approx(1.0157, abs=1e-3)
    assert theory.integrating_f0_q(lagging | {"Cp2": cp2}).q == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("gz1, gz2, expected", [(1e-6, 0, 0.01), (0, 1e-6, 0.01 * math.sqrt(2))])
def test_output_conductances_fill_the_notch(gz1, gz2, expected):
    # R1 gz1 from gz1; gz2 adds to the s term and to omega0, so sqrt(2) R gz2 at equal elements
    figures = theory.integrating_f0_q(IDEAL | {"gz1": gz1, "gz2": gz2})
    assert residue(figures) == pytest.approx(expected, rel=0.02)


def test_node_capacitance_retunes_and_leaves_the_notch():
    figures = theory.integrating_f0_q(IDEAL | {"cN1": 0.4e-12})
    assert figures.f0 == pytest.approx(3.9789e6 / math.sqrt(1.1), rel=1e-4)
    assert figures.notch_db > 120


@pytest.mark.parametrize("change, argument", [
    ({"R1": 0.0}, "R1"),
    ({"C2": -4e-12}, "C2"),
    ({"R2": 1e4 + 1j}, "R2"),
    ({"b11": float("nan")}, "b11"),
    ({"a2": complex("inf")}, "a2"),
    ({"a1": 0}, "a1"),
    ({"gz1": "1u"}, "gz1"),
    ({"cX1": -1e-15}, "cX1"),
    ({"Cp2": True}, "Cp2"),
    ({"gz3": 0.0}, "gz3"),
])
def test_bad_figures_fail_naming_the_argument(change, argument):
    with pytest.raises(ValueError, match=argument):
        theory.integrating_f0_q(IDEAL | change)


def test_missing_figure_fails():
    values = dict(IDEAL)
    del values["b21"]
    with pytest.raises(ValueError, match="b21"):
        theory.integrating_f0_q(values)


def test_smallest_positive_values_pass():
    theory.integrating_f0_q(IDEAL | {"cX1": 0.0, "gz2": 0.0})


def test_band_wider_than_the_grid_fails():
    # Q = 0.05 puts the -3 dB points 400 times apart, past the grid's two decades
    with pytest.raises(ValueError, match="-3 dB"):
        theory.integrating_f0_q(IDEAL | {"R1": 25.0})
