"""The DDCC's tracking errors as the biquad theory takes them, read from the runs of its benches.

DDCC1 of the paper's form is ddcc_minus and DDCC3 is ddcc, so alpha1 is the Z-
transfer, alpha3 the Z+ one, beta12 is Y2 of ddcc_minus and beta31 is Y1 of
ddcc. The notch is set by their summed lag at f0, about -20 log10(Q sum) dB.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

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


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m levbiquadlib characterise",
                                     description="tracking errors of the DDCC from a spec folder of signoff runs")
    parser.add_argument("folder", type=Path, help="build/signoff/CONFIG/spec, with ddcc_ac, ddcc_char and ddcc_alpha runs")
    args = parser.parse_args(argv)
    try:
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
