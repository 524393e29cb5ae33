"""The paper's biquad as one network description: its sympy model and its ideal ngspice deck.

The network is the reconstruction of the paper's Fig. 1 ("General Mixed-Mode
Single-Output DDCC-based Universal Biquad Filter", section II). Each DDCC
follows V_X = b1 V_Y1 - b2 V_Y2 + b3 V_Y3 and I_Z = +-a I_X, where I_X leaves
X into its load and I_Z leaves Z into its node.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import sympy as sp

s = sp.Symbol("s")
GROUND = "0"


@dataclass(frozen=True)
class Ddcc:
    """One DDCC: its Y, X and Z nodes and the sign of its Z output."""

    name: str
    y1: str
    y2: str
    y3: str
    x: str
    z: str
    sign: int


@dataclass(frozen=True)
class Passive:
    """A resistor or capacitor between nodes a and b, its value the symbol of its name."""

    name: str
    a: str
    b: str


# DDCC1 (Z-), DDCC3 and DDCC2 with the passives, as in the architecture's section 2
DDCCS = (
    Ddcc("1", "VIN2", "N3", "N1", "X1", "N1", -1),
    Ddcc("3", "P", "N1", GROUND, "X3", "N3", +1),
    Ddcc("2", "N1", GROUND, GROUND, "X2", "IOUT", +1),
)
RESISTORS = (Passive("R1", "N1", "VIN3"), Passive("R2", "N3", GROUND), Passive("R3", "P", "VIN1"),
             Passive("R4", "X2", GROUND))
CAPACITORS = (Passive("C1", "X1", GROUND), Passive("C2", "X3", GROUND))
# current inputs and the node each one enters
CURRENT_INPUTS = {"IIN1": "P", "IIN2": "X3", "IIN3": "N1"}
VOLTAGE_INPUTS = ("VIN1", "VIN2", "VIN3")
OUTPUTS = {"VOUT1": "N1", "VOUT2": "N3", "VOUT3": "X3", "VOUT4": "X1"}
# nodes that carry a parasitic capacitance in the model, and the Z nodes with an output resistance
NODE_CAPACITANCES = ("N1", "N3", "P", "X1", "X3")
Z_CONDUCTANCES = {"N1": "gz1", "N3": "gz3"}

R, C = 10e3, 4e-12


def symbol(name: str) -> sp.Symbol:
    return sp.Symbol(name, positive=True)


def alpha(ddcc: Ddcc) -> sp.Symbol:
    return symbol(f"a{ddcc.name}")


def beta(ddcc: Ddcc, port: int) -> sp.Symbol:
    return symbol(f"b{ddcc.name}{port}")


@dataclass(frozen=True)
class Case:
    """One row of the mode table: the drive of each input and the output read."""

    name: str
    drive: dict
    output: str
    equation: str


# The mode table (section II of the paper, section 3 of the architecture). A drive of 1 is the input,
# 0 a grounded or open input; IOUT is the current into VCM through a 0 V source.
CASES = (
    Case("vm_highpass", {"VIN1": 1}, "VOUT1", "1"),
    Case("vm_bandpass", {"VIN2": 1}, "VOUT1", "1"),
    Case("vm_lowpass", {"VIN3": 1}, "VOUT1", "1"),
    Case("vm_notch", {"VIN1": 1, "VIN3": 1}, "VOUT1", "1"),
    Case("vm_allpass", {"VIN1": 1, "VIN2": 1, "VIN3": 1}, "VOUT1", "1"),
    Case("simo_notch", {"VIN1": 1, "VIN3": 1}, "VOUT1", "3"),
    Case("simo_highpass", {"VIN1": 1, "VIN3": 1}, "VOUT2", "4"),
    Case("simo_bandpass", {"VIN1": 1, "VIN3": 1}, "VOUT3", "5"),
    Case("simo_lowpass", {"VIN1": 1, "VIN3": 1}, "VOUT4", "6"),
    Case("tam_highpass", {"VIN1": 1}, "IOUT", "2"),
    Case("tam_bandpass", {"VIN2": 1}, "IOUT", "2"),
    Case("tam_lowpass", {"VIN3": 1}, "IOUT", "2"),
    Case("tam_notch", {"VIN1": 1, "VIN3": 1}, "IOUT", "2"),
    Case("tam_allpass", {"VIN1": 1, "VIN2": 1, "VIN3": 1}, "IOUT", "2"),
    Case("cm_highpass", {"IIN1": 1}, "IOUT", "8"),
    Case("cm_bandpass", {"IIN2": 1}, "IOUT", "8"),
    Case("cm_lowpass", {"IIN3": 1}, "IOUT", "8"),
    Case("cm_notch", {"IIN1": 1, "IIN3": 1}, "IOUT", "8"),
    Case("cm_allpass", {"IIN1": 1, "IIN2": 1, "IIN3": 1}, "IOUT", "8"),
    Case("tim_highpass", {"IIN1": 1}, "VOUT1", "9"),
    Case("tim_bandpass", {"IIN2": 1}, "VOUT1", "9"),
    Case("tim_lowpass", {"IIN3": 1}, "VOUT1", "9"),
    Case("tim_notch", {"IIN1": 1, "IIN3": 1}, "VOUT1", "9"),
    Case("tim_allpass", {"IIN1": 1, "IIN2": 1, "IIN3": 1}, "VOUT1", "9"),
)


def case(name: str) -> Case:
    for entry in CASES:
        if entry.name == name:
            return entry
    raise KeyError(f"no case '{name}'; the cases are {', '.join(c.name for c in CASES)}")


@lru_cache(maxsize=None)
def solve(ideal: bool = True) -> dict[str, sp.Expr]:
    """Node voltages and IOUT as functions of every input, from the nodal equations.

    ideal=False keeps alpha and beta of each port, r_z at N1 and N3 (as conductances gz1, gz3)
    and a capacitance to ground at N1, N3, P, X1 and X3 (cN1 and so on) as symbols.
    """
    inputs = {name: sp.Symbol(name) for name in VOLTAGE_INPUTS + tuple(CURRENT_INPUTS)}
    x_nodes = {d.x: d for d in DDCCS}
    unknowns = {node: sp.Symbol(f"V_{node}") for node in ("N1", "N3", "P")}

    def voltage(node):
        if node == GROUND or node == "IOUT":
            return sp.Integer(0)
        if node in VOLTAGE_INPUTS:
            return inputs[node]
        if node in x_nodes:
            d = x_nodes[node]
            gains = [sp.Integer(1)] * 3 if ideal else [beta(d, port) for port in (1, 2, 3)]
            return gains[0] * voltage(d.y1) - gains[1] * voltage(d.y2) + gains[2] * voltage(d.y3)
        return unknowns[node]

    def admittance(element: Passive):
        value = symbol(element.name)
        return 1 / value if element.name.startswith("R") else s * value

    def leaving(node):
        """Current leaving a node into its passives and parasitics, less what the inputs bring in."""
        total = sp.Integer(0)
        for element in RESISTORS + CAPACITORS:
            if node in (element.a, element.b):
                other = element.b if element.a == node else element.a
                total += admittance(element) * (voltage(node) - voltage(other))
        if not ideal:
            if node in NODE_CAPACITANCES:
                total += s * symbol(f"c{node}") * voltage(node)
            if node in Z_CONDUCTANCES:
                total += symbol(Z_CONDUCTANCES[node]) * voltage(node)
        for name, entry in CURRENT_INPUTS.items():
            if entry == node:
                total -= inputs[name]
        return total

    def z_current(d: Ddcc):
        gain = sp.Integer(1) if ideal else alpha(d)
        return d.sign * gain * leaving(d.x)

    equations = []
    for node, unknown in unknowns.items():
        brought = sum((z_current(d) for d in DDCCS if d.z == node), sp.Integer(0))
        equations.append(sp.Eq(brought, leaving(node)))
    solution = sp.solve(equations, list(unknowns.values()), dict=True)[0]
    result = {node: sp.simplify(voltage(node).subs(solution)) for node in ("N1", "N3", "P", "X1", "X2", "X3")}
    iout = sum((z_current(d) for d in DDCCS if d.z == "IOUT"), sp.Integer(0))
    result["IOUT"] = sp.simplify(iout.subs(solution))
    return result


def response(name: str, ideal: bool = True) -> sp.Expr:
    """The transfer function of one case of the mode table, as a rational function of s."""
    entry = case(name)
    nodes = solve(ideal)
    expression = nodes["IOUT"] if entry.output == "IOUT" else nodes[OUTPUTS[entry.output]]
    drive = {sp.Symbol(name): 0 for name in VOLTAGE_INPUTS + tuple(CURRENT_INPUTS)}
    drive.update({sp.Symbol(name): value for name, value in entry.drive.items()})
    return sp.cancel(sp.together(expression.subs(drive)))


def denominator(ideal: bool = False) -> sp.Expr:
    """The characteristic polynomial, monic in s, with the model's nonidealities."""
    _, den = sp.fraction(sp.together(response("vm_lowpass", ideal)))
    poly = sp.Poly(sp.expand(den), s)
    return sp.expand(poly.as_expr() / poly.LC())


def omega0_and_q(ideal: bool = False) -> tuple[sp.Expr, sp.Expr]:
    """omega0 and Q read from the monic denominator s^2 + (omega0/Q) s + omega0^2."""
    poly = sp.Poly(denominator(ideal), s)
    if poly.degree() != 2:
        raise ValueError(f"the denominator is of degree {poly.degree()}, not 2")
    _, middle, last = poly.all_coeffs()
    omega0 = sp.sqrt(last)
    return omega0, sp.simplify(omega0 / middle)


def f0_and_q(r1: float = R, r2: float = R, c1: float = C, c2: float = C) -> tuple[float, float]:
    """f0 and Q of eqs. (10) and (12) in hertz and as a number, for element values in ohms and farads."""
    for name, value in (("r1", r1), ("r2", r2), ("c1", c1), ("c2", c2)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    return 1 / (2 * math.pi * math.sqrt(r1 * r2 * c1 * c2)), math.sqrt(c2 * r2 / (c1 * r1))
