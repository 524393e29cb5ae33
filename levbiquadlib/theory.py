"""Both forms of the biquad as network descriptions: their sympy models and their ideal ngspice decks.

The paper's form is the reconstruction of the paper's Fig. 1 ("General Mixed-Mode
Single-Output DDCC-based Universal Biquad Filter", section II). The integrating
form puts the capacitors on Z and the resistors on X. Each DDCC follows
V_X = b1 V_Y1 - b2 V_Y2 + b3 V_Y3 and I_Z = +-a I_X, where I_X leaves X into its
load and I_Z leaves Z into its node.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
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


# the integrating form, capacitors on Z and resistors on X
INTEGRATING_DDCCS = (
    Ddcc("1", "N1", "VA", "N2", "X1", "N1", -1),
    Ddcc("2", "N1", "VB", "VC", "X2", "N2", +1),
    Ddcc("3", "N1", "VE", "VD", "VOUT", "IOUT", +1),
)
INTEGRATING_RESISTORS = (Passive("R1", "X1", "VR"), Passive("R2", "X2", GROUND), Passive("R3", "VOUT", GROUND))
INTEGRATING_CAPACITORS = (Passive("C1", "N1", GROUND), Passive("C2", "N2", GROUND))
# Capacitors across R1 and R2, a lead on each integrator if the design wants one. They are in the
# nonideal model only, at 0 unless given.
INTEGRATING_LEADS = (Passive("Cp1", "X1", "VR"), Passive("Cp2", "X2", GROUND))
INTEGRATING_INPUTS = ("VA", "VB", "VC", "VD", "VE", "VR")
INTEGRATING_OUTPUTS = {"VOUT": "VOUT", "N1": "N1"}

# D = s^2 R1C1R2C2 + s R2C2 + 1; each VOUT case has its TAM copy at IOUT (over R3)
INTEGRATING_CASES = (
    Case("vm_lowpass", {"VB": 1}, "VOUT", "1/D"),
    Case("vm_bandpass", {"VA": 1}, "VOUT", "s R2C2/D"),
    Case("vm_highpass", {"VA": 1, "VB": 1, "VE": 1}, "VOUT", "-s^2 R1C1R2C2/D"),
    Case("vm_notch", {"VA": 1, "VE": 1}, "VOUT", "-(s^2 R1C1R2C2 + 1)/D"),
    Case("vm_allpass", {"VA": 1, "VR": 1, "VE": 1}, "VOUT", "-(s^2 R1C1R2C2 - s R2C2 + 1)/D"),
    Case("tam_lowpass", {"VB": 1}, "IOUT", "1/(R3 D)"),
    Case("tam_bandpass", {"VA": 1}, "IOUT", "s R2C2/(R3 D)"),
    Case("tam_highpass", {"VA": 1, "VB": 1, "VE": 1}, "IOUT", "-s^2 R1C1R2C2/(R3 D)"),
    Case("tam_notch", {"VA": 1, "VE": 1}, "IOUT", "-(s^2 R1C1R2C2 + 1)/(R3 D)"),
    Case("tam_allpass", {"VA": 1, "VR": 1, "VE": 1}, "IOUT", "-(s^2 R1C1R2C2 - s R2C2 + 1)/(R3 D)"),
    Case("n1_bandpass", {"VA": 1, "VE": 1}, "N1", "s R2C2/D"),
)


@dataclass(frozen=True, eq=False)
class Network:
    """One form of the biquad: its elements, the nodes solved for, its inputs, outputs and cases."""

    name: str
    ddccs: tuple
    resistors: tuple
    capacitors: tuple
    nodes: tuple
    voltage_inputs: tuple
    current_inputs: dict
    outputs: dict
    node_capacitances: tuple
    z_conductances: dict
    cases: tuple
    values: dict
    leads: tuple = ()

    def gains(self) -> tuple[str, ...]:
        return tuple(f"a{d.name}" for d in self.ddccs) + tuple(f"b{d.name}{port}" for d in self.ddccs
                                                               for port in (1, 2, 3))

    def parasitics(self) -> tuple[str, ...]:
        """The nonideal model's extra elements, all of them 0 in the ideal network."""
        return (tuple(f"c{node}" for node in self.node_capacitances) + tuple(self.z_conductances.values())
                + tuple(element.name for element in self.leads))


PAPER = Network("paper", DDCCS, RESISTORS, CAPACITORS, ("N1", "N3", "P"), VOLTAGE_INPUTS, CURRENT_INPUTS,
                OUTPUTS, NODE_CAPACITANCES, Z_CONDUCTANCES, CASES,
                {"R1": R, "R2": R, "R3": R, "R4": R, "C1": C, "C2": C})
INTEGRATING = Network("integrating", INTEGRATING_DDCCS, INTEGRATING_RESISTORS, INTEGRATING_CAPACITORS,
                      ("N1", "N2"), INTEGRATING_INPUTS, {}, INTEGRATING_OUTPUTS, ("N1", "N2", "X1", "X2", "VOUT"),
                      {"N1": "gz1", "N2": "gz2"}, INTEGRATING_CASES, {"R1": R, "R2": R, "R3": R, "C1": C, "C2": C},
                      INTEGRATING_LEADS)
NETWORKS = {network.name: network for network in (PAPER, INTEGRATING)}


def network(form: str = "paper") -> Network:
    if form not in NETWORKS:
        raise KeyError(f"no form '{form}'; the forms are {', '.join(NETWORKS)}")
    return NETWORKS[form]


def case(name: str, form: str = "paper") -> Case:
    cases = network(form).cases
    for entry in cases:
        if entry.name == name:
            return entry
    raise KeyError(f"no case '{name}'; the cases are {', '.join(c.name for c in cases)}")


@lru_cache(maxsize=None)
def solve(ideal: bool = True, form: str = "paper") -> dict[str, sp.Expr]:
    """Node voltages and IOUT as functions of every input, from the nodal equations.

    ideal=False keeps alpha and beta of each port, r_z at each Z node inside the network (as
    conductances gz1 and so on), a capacitance to ground at the nodes the network lists (cN1 and so
    on) and the integrating form's capacitors across R1 and R2 (Cp1, Cp2) as symbols.
    """
    net = network(form)
    inputs = {name: sp.Symbol(name) for name in net.voltage_inputs + tuple(net.current_inputs)}
    x_nodes = {d.x: d for d in net.ddccs}
    unknowns = {node: sp.Symbol(f"V_{node}") for node in net.nodes}
    passives = net.resistors + net.capacitors + (() if ideal else net.leads)

    def voltage(node):
        if node == GROUND or node == "IOUT":
            return sp.Integer(0)
        if node in net.voltage_inputs:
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
        for element in passives:
            if node in (element.a, element.b):
                other = element.b if element.a == node else element.a
                total += admittance(element) * (voltage(node) - voltage(other))
        if not ideal:
            if node in net.node_capacitances:
                total += s * symbol(f"c{node}") * voltage(node)
            if node in net.z_conductances:
                total += symbol(net.z_conductances[node]) * voltage(node)
        for name, entry in net.current_inputs.items():
            if entry == node:
                total -= inputs[name]
        return total

    def z_current(d: Ddcc):
        gain = sp.Integer(1) if ideal else alpha(d)
        return d.sign * gain * leaving(d.x)

    equations = []
    for node, unknown in unknowns.items():
        brought = sum((z_current(d) for d in net.ddccs if d.z == node), sp.Integer(0))
        equations.append(sp.Eq(brought, leaving(node)))
    solution = sp.solve(equations, list(unknowns.values()), dict=True)[0]
    result = {node: sp.simplify(voltage(node).subs(solution)) for node in net.nodes + tuple(sorted(x_nodes))}
    iout = sum((z_current(d) for d in net.ddccs if d.z == "IOUT"), sp.Integer(0))
    result["IOUT"] = sp.simplify(iout.subs(solution))
    return result


def response(name: str, ideal: bool = True, form: str = "paper") -> sp.Expr:
    """The transfer function of one case of the form's mode table, as a rational function of s."""
    net = network(form)
    entry = case(name, form)
    nodes = solve(ideal, form)
    expression = nodes["IOUT"] if entry.output == "IOUT" else nodes[net.outputs[entry.output]]
    drive = {sp.Symbol(name): 0 for name in net.voltage_inputs + tuple(net.current_inputs)}
    drive.update({sp.Symbol(name): value for name, value in entry.drive.items()})
    return sp.cancel(sp.together(expression.subs(drive)))


def denominator(ideal: bool = False, form: str = "paper") -> sp.Expr:
    """The characteristic polynomial, monic in s, with the model's nonidealities."""
    _, den = sp.fraction(sp.together(response("vm_lowpass", ideal, form)))
    poly = sp.Poly(sp.expand(den), s)
    return sp.expand(poly.as_expr() / poly.LC())


def omega0_and_q(ideal: bool = False, form: str = "paper") -> tuple[sp.Expr, sp.Expr]:
    """omega0 and Q read from the monic denominator s^2 + (omega0/Q) s + omega0^2."""
    poly = sp.Poly(denominator(ideal, form), s)
    if poly.degree() != 2:
        raise ValueError(f"the denominator is of degree {poly.degree()}, not 2")
    _, middle, last = poly.all_coeffs()
    omega0 = sp.sqrt(last)
    return omega0, sp.simplify(omega0 / middle)


def f0_and_q(r1: float = R, r2: float = R, c1: float = C, c2: float = C, form: str = "paper") -> tuple[float, float]:
    """f0 and Q in hertz and as a number, for element values in ohms and farads.

    The paper's form follows eqs. (10) and (12), Q = sqrt(C2R2/(C1R1)); the integrating form has
    the same f0 and the inverse Q, sqrt(R1C1/(R2C2)).
    """
    paper = network(form) is PAPER
    for name, value in (("r1", r1), ("r2", r2), ("c1", c1), ("c2", c2)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    q = math.sqrt(c2 * r2 / (c1 * r1))
    return 1 / (2 * math.pi * math.sqrt(r1 * r2 * c1 * c2)), q if paper else 1 / q


def bandpass_figures(frequencies: np.ndarray, response: np.ndarray) -> tuple[float, float]:
    """f0 = sqrt(f_lo f_hi) and Q = f0 / (f_hi - f_lo) from the -3 dB points about the peak."""
    magnitude = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] - 10 * math.log10(2)
    if peak == 0 or peak == len(magnitude) - 1 or magnitude[0] > level or magnitude[-1] > level:
        raise ValueError("the sweep does not hold both -3 dB points of the bandpass")
    below = np.nonzero(magnitude[:peak] < level)[0][-1]
    above = peak + np.nonzero(magnitude[peak:] < level)[0][0]

    def crossing(i, j):
        # log-frequency interpolation between the two points that straddle the level
        t = (level - magnitude[i]) / (magnitude[j] - magnitude[i])
        return math.exp(math.log(frequencies[i]) + t * (math.log(frequencies[j]) - math.log(frequencies[i])))

    f_lo, f_hi = crossing(below, below + 1), crossing(above - 1, above)
    f0 = math.sqrt(f_lo * f_hi)
    return f0, f0 / (f_hi - f_lo)


# the nonideal integrating form at measured figures
@dataclass(frozen=True)
class Figures:
    """f0 (Hz) and Q of the bandpass at N1, and the notch depth at VOUT in dB, read at that f0."""

    f0: float
    q: float
    notch_db: float


FIGURE_CASES = ("n1_bandpass", "vm_notch")
FIGURE_DEFAULTS = {"Cp1": 0.0, "Cp2": 0.0}
POSITIVE_FIGURES = ("R1", "R2", "R3", "C1", "C2")
GRID_POINTS_PER_DECADE = 20000


@lru_cache(maxsize=None)
def _integrating_functions():
    """The nonideal bandpass at N1 and notch at VOUT as numpy functions, and the names they take."""
    expressions = [response(name, ideal=False, form="integrating") for name in FIGURE_CASES]
    names = tuple(sorted({str(item) for expression in expressions for item in expression.free_symbols} - {"s"}))
    arguments = [s] + [symbol(name) for name in names]
    return names, tuple(sp.lambdify(arguments, expression, "numpy") for expression in expressions)


def _number(name: str, value) -> complex:
    if isinstance(value, bool) or not isinstance(value, (int, float, complex)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(abs(value)):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return complex(value)


def integrating_f0_q(values: dict) -> Figures:
    """f0, Q and the notch depth of the nonideal integrating form at the given figures.

    Alpha and beta may be complex (magnitude and phase measured at f0) and are held over frequency.
    R1, R2, R3, C1 and C2 must be positive and r_z (gz1, gz2) and the capacitances real. Cp1 and
    Cp2 are 0 unless given. f0 and Q come from the -3 dB points of the bandpass at N1 (VA and VE driven), and
    the notch depth is |H(f0/100)|/|H(f0)| at VOUT.
    """
    names, (bandpass, notch) = _integrating_functions()
    known = set(INTEGRATING.gains()) | set(INTEGRATING.parasitics()) | set(INTEGRATING.values)
    unknown = sorted(set(values) - known)
    if unknown:
        raise ValueError(f"no figure of the integrating form named {', '.join(unknown)}")
    given = {**FIGURE_DEFAULTS, **values}
    missing = [name for name in names if name not in given]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    numbers = {name: _number(name, value) for name, value in given.items()}
    gains = set(INTEGRATING.gains())
    for name, number in numbers.items():
        if name in gains:
            if number == 0:
                raise ValueError(f"{name} must not be 0")
        elif number.imag != 0:
            raise ValueError(f"{name} must be real, not {values[name]!r}")
        elif name in POSITIVE_FIGURES and number.real <= 0:
            raise ValueError(f"{name} must be positive, not {values[name]!r}")
        elif name.startswith("c") or name.startswith("Cp"):
            if number.real < 0:
                raise ValueError(f"{name} must not be negative, not {values[name]!r}")
    arguments = [numbers[name] if name in gains else numbers[name].real for name in names]

    # a decade either side of omega0 from the gains' magnitudes
    loop = abs(numbers["a1"] * numbers["a2"] * numbers["b13"] * numbers["b21"])
    time_constants = (numbers["R1"] * numbers["C1"] * numbers["R2"] * numbers["C2"]).real
    centre = math.sqrt(loop / time_constants) / (2 * math.pi)
    frequencies = centre * np.logspace(-1, 1, 2 * GRID_POINTS_PER_DECADE + 1)
    f0, q = bandpass_figures(frequencies, bandpass(2j * np.pi * frequencies, *arguments))
    low, residue = (abs(complex(notch(2j * np.pi * f, *arguments))) for f in (f0 / 100, f0))
    depth = math.inf if residue == 0 else 20 * math.log10(low / residue)
    return Figures(f0, q, depth)
