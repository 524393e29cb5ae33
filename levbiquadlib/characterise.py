"""The DDCC's tracking errors as the biquad theory takes them, read from the runs of its benches.

DDCC1 of the paper's form is ddcc_minus and DDCC3 is ddcc, so alpha1 is the Z-
transfer, alpha3 the Z+ one, beta12 is Y2 of ddcc_minus and beta31 is Y1 of
ddcc. The notch is set by their summed lag at f0, about -20 log10(Q sum) dB.
"""

from __future__ import annotations

import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .cli import Parser

from .spice import SimulationError, parse_figures

CORNERS = ("tt", "ss", "ff")
# the AC bench prints phases at 4.0 MHz (tt f0, also taken at ff) and 5.4 MHz (ss f0)
PHASE_SUFFIX = {"tt": "deg", "ff": "deg", "ss": "ss_deg"}
F0_MHZ = {"tt": 4.0, "ff": 4.0, "ss": 5.4}
RZ_LEAST_OHM = 250e3          # 20 R at the highest resistor corner
LAG_BUDGET_DEG = 3.0          # the whole lag that a 25 dB notch allows at Q = 1
LINE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S")


class CharacterisationError(ValueError):
    pass


@dataclass(frozen=True)
class Transfer:
    """One tracking error at f0: magnitude and phase, with its low-frequency value."""

    dc: float
    magnitude: float
    phase_deg: float

    @property
    def lag_deg(self) -> float:
        return -self.phase_deg


@dataclass(frozen=True)
class Tracking:
    corner: str
    alpha1: Transfer
    alpha3: Transfer
    beta12: Transfer
    beta31: Transfer
    betas: dict
    rz_ohm: dict

    @property
    def lag_deg(self) -> float:
        """Summed lag of alpha1, alpha3, beta12 and beta31 at the corner's f0."""
        return sum(t.lag_deg for t in (self.alpha1, self.alpha3, self.beta12, self.beta31))

    def notch_db(self, q: float = 1.0) -> float:
        lag = abs(math.radians(self.lag_deg)) * q
        if lag == 0:
            raise CharacterisationError(f"{self.corner}: no lag at f0, the notch estimate is unbounded")
        return -20 * math.log10(lag)

    @property
    def rz_least(self) -> tuple[str, float]:
        name = min(self.rz_ohm, key=lambda key: (self.rz_ohm[key], key))
        return name, self.rz_ohm[name]

    def verdicts(self) -> dict[str, bool]:
        return {"rz": self.rz_least[1] >= RZ_LEAST_OHM, "lag": self.lag_deg <= LAG_BUDGET_DEG}


def read_runs(folder) -> dict[str, dict[str, float]]:
    """Figures of every bench run at a corner, as 'bench.figure', from a spec folder of signoff."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CharacterisationError(f"{folder}: no such folder of runs")
    runs: dict[str, dict[str, float]] = {}
    for log in sorted(folder.glob("*/*/run.log")):
        corner, bench = log.parent.name, log.parent.parent.name
        if corner not in CORNERS:
            continue
        text = log.read_text(errors="replace")
        figures = parse_figures(text)
        garbled = [line for line in text.splitlines() if LINE.match(line) and " = " in line
                   and line.split("=")[0].strip() not in figures and not line.lstrip().startswith(("v(", "i("))]
        if garbled:
            raise CharacterisationError(f"{log}: unreadable figure line {garbled[0]!r}")
        runs.setdefault(corner, {}).update({f"{bench}.{name}": value for name, value in figures.items()})
    if not runs:
        raise CharacterisationError(f"{folder}: no bench ran at {', '.join(CORNERS)}")
    return runs


def _need(figures: dict[str, float], name: str, corner: str) -> float:
    if name not in figures:
        raise CharacterisationError(f"{corner}: figure {name} is missing")
    value = figures[name]
    if not math.isfinite(value):
        raise CharacterisationError(f"{corner}: figure {name} is {value}")
    return value


def _transfer(figures: dict[str, float], corner: str, ac: str, dc: str) -> Transfer:
    magnitude = 10 ** (_need(figures, f"ddcc_ac.{ac}_db", corner) / 20)
    phase = _need(figures, f"ddcc_ac.{ac}_{PHASE_SUFFIX[corner]}", corner)
    return Transfer(_need(figures, dc, corner), magnitude, phase)


def tracking(figures: dict[str, float], corner: str) -> Tracking:
    if corner not in CORNERS:
        raise CharacterisationError(f"unknown corner {corner!r}")
    betas = {f"beta{n}_{cell}": _need(figures, f"ddcc_char.beta{n}_{cell}", corner)
             for cell in ("p", "m") for n in (1, 2, 3)}
    for cell in ("p", "m"):
        for n in (1, 2, 3):
            for end in ("min", "max"):
                key = f"beta{n}_{cell}_{end}"
                betas[key] = _need(figures, f"ddcc_char.{key}", corner)
    rz = {f"{cell}_{level}": _need(figures, f"ddcc_char.rz_{cell}_{level}_kohm", corner) * 1e3
          for cell in ("p", "m") for level in ("low", "mid", "high")}
    return Tracking(
        corner=corner,
        alpha1=_transfer(figures, corner, "alpha_m", "ddcc_alpha.alpha_minus"),
        alpha3=_transfer(figures, corner, "alpha_p", "ddcc_alpha.alpha_plus"),
        beta12=_transfer(figures, corner, "beta2_m", "ddcc_char.beta2_m"),
        beta31=_transfer(figures, corner, "beta1_p", "ddcc_char.beta1_p"),
        betas=betas,
        rz_ohm=rz,
    )


def worst(trackings: list[Tracking]) -> dict[str, tuple[str, float]]:
    """The least r_z and the greatest lag over the corners, with the corner that gives each."""
    if not trackings:
        raise CharacterisationError("no corner to pick a worst from")
    rz = min(trackings, key=lambda t: (t.rz_least[1], t.corner))
    lag = max(trackings, key=lambda t: (t.lag_deg, t.corner))
    return {"rz_ohm": (rz.corner, rz.rz_least[1]), "lag_deg": (lag.corner, lag.lag_deg)}


def table(trackings: list[Tracking]) -> str:
    """An RST list-table of the figures the theory takes, one row a corner."""
    head = ["corner", "f0 MHz", "alpha1", "alpha3", "beta12", "beta31", "lag deg", "notch dB", "r_z least kOhm"]
    rows = []
    for t in trackings:
        cells = [t.corner, f"{F0_MHZ[t.corner]:.1f}"]
        for transfer in (t.alpha1, t.alpha3, t.beta12, t.beta31):
            cells.append(f"{transfer.dc:.4f}, {transfer.phase_deg:+.2f} deg")
        cells += [f"{t.lag_deg:.2f}", f"{t.notch_db():.1f}", f"{t.rz_least[1] / 1e3:.0f} ({t.rz_least[0]})"]
        rows.append(cells)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _complex(figures: dict[str, float], name: str, corner: str) -> complex:
    magnitude = 10 ** (_need(figures, f"ddcc_ac.{name}_db", corner) / 20)
    return magnitude * cmath.exp(1j * math.radians(_need(figures, f"ddcc_ac.{name}_deg", corner)))


def integrating_values(figures: dict[str, float], corner: str = "tt") -> dict:
    """The nonideal integrating model's figures from one corner's runs of its benches.

    alpha and beta are each place's transfers at 4.0 MHz, the Z conductances are r_z at 0.7 V
    (Z- at N1, Z+ at N2), N1 carries the three Y1 inputs and DDCC1's Z, N2 DDCC1's Y3 and
    DDCC2's Z, and R and C are the vm bench's replicas. alpha already carries the lead of each
    place's X capacitance and lead capacitor, so neither is given again.
    """
    values = {}
    for place in ("1", "2", "3"):
        values[f"a{place}"] = _complex(figures, f"alpha_{place}", corner)
        for port in ("1", "2", "3"):
            values[f"b{place}{port}"] = _complex(figures, f"beta{port}_{place}", corner)
    values["gz1"] = 1 / (_need(figures, "ddcc_char.rz_m_mid_kohm", corner) * 1e3)
    values["gz2"] = 1 / (_need(figures, "ddcc_char.rz_p_mid_kohm", corner) * 1e3)
    femto = lambda name: _need(figures, f"ddcc_ac.{name}", corner) * 1e-15
    values["cN1"] = femto("cy1_1_ff") + femto("cy1_2_ff") + femto("cy1_3_ff") + femto("cz_1_ff")
    values["cN2"] = femto("cy3_1_ff") + femto("cz_2_ff")
    values.update({"cX1": 0.0, "cX2": 0.0, "cVOUT": 0.0})
    resistance, capacitance = _need(figures, "vm.r_sim", corner), _need(figures, "vm.c_sim", corner)
    values.update({"R1": resistance, "R2": resistance, "R3": resistance, "C1": capacitance, "C2": capacitance})
    return values


def integrating_comparison(figures: dict[str, float], corner: str = "tt") -> list[tuple[str, float, float]]:
    """f0, Q and the notch of the nonideal model at the measured figures against the vm bench."""
    from .theory import integrating_f0_q

    try:
        predicted = integrating_f0_q(integrating_values(figures, corner))
    except ValueError as error:
        raise CharacterisationError(f"{corner}: {error}") from None
    return [("f0 MHz", predicted.f0 / 1e6, _need(figures, "vm.f0", corner) / 1e6),
            ("Q", predicted.q, _need(figures, "vm.q", corner)),
            ("notch dB", predicted.notch_db, _need(figures, "vm.notch_db", corner))]


def main(argv=None) -> int:
    parser = Parser(prog="python -m levbiquadlib characterise",
                                     description="tracking errors of the DDCC from a spec folder of signoff runs")
    parser.add_argument("folder", type=Path, nargs="+",
                        help="build/signoff/CONFIG/spec, with ddcc_ac, ddcc_char and ddcc_alpha runs; for the integrating "
                             "form one or more folders that hold ddcc_ac, ddcc_char and vm runs between them, a later folder's "
                             "figure taking the place of an earlier one")
    parser.add_argument("--form", choices=("paper", "integrating"), default="paper",
                        help="the paper's form (default), or the integrating form's model against its vm bench at tt")
    args = parser.parse_args(argv)
    try:
        if args.form == "integrating":
            runs: dict[str, dict[str, float]] = {}
            for folder in args.folder:
                for corner, figures in read_runs(folder).items():
                    runs.setdefault(corner, {}).update(figures)
            if "tt" not in runs:
                raise CharacterisationError(f"{', '.join(map(str, args.folder))}: no run at tt")
            rows = integrating_comparison(runs["tt"])
            print(f"{'figure':10s} {'model':>10s} {'vm bench':>10s}")
            for name, model, bench in rows:
                print(f"{name:10s} {model:10.4g} {bench:10.4g}")
            return 0
        if len(args.folder) > 1:
            raise CharacterisationError("the paper's form reads one folder")
        args.folder = args.folder[0]
        runs = read_runs(args.folder)
        trackings = [tracking(runs[corner], corner) for corner in CORNERS if corner in runs]
        if not trackings:
            raise CharacterisationError(f"{args.folder}: no corner holds the DDCC benches")
        print(table(trackings), end="")
        picked = worst(trackings)
        print(f"least r_z {picked['rz_ohm'][1] / 1e3:.0f} kOhm at {picked['rz_ohm'][0]}, "
              f"greatest lag {picked['lag_deg'][1]:.2f} deg at {picked['lag_deg'][0]}")
    except (CharacterisationError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
