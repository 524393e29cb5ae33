"""Hand values of xhigh_po resistors and MIM arrays at the kit's corners, against a sign-off run."""

from __future__ import annotations

import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from .cli import Parser

CONTINUOUS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
TOLERANCE_PCT = 1.0

# the kit's parameter of each corner, named as in its parameters_res_*.spice and parameters_cap_*.spice
RES_PARAMETERS = {"rs": "sw_sky130_fd_pr__res_xhigh_po_rs", "head": "sw_poly_head_res"}
CAP_PARAMETERS = {"ca": "sw_cap_mim_ca", "dw": "sw_cap_mim_dw"}

# xhigh_po geometry terms of the kit model (models_resistors.spice), in um and ohm um
DL, DW, CROWDING, HEAD, HEAD_WIDTH = 0.0592, 0.056, 0.0672, 188.2, 1.41


class PassiveError(RuntimeError):
    pass


def kit_parameters(kind: str, corner: str) -> dict[str, float]:
    """Nominal-plus-corner values of the resistor ("res") or capacitor ("cap") corner files."""
    names = RES_PARAMETERS if kind == "res" else CAP_PARAMETERS
    path = CONTINUOUS / f"parameters_{kind}_{corner}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PassiveError(f"{path}: {error.strerror}") from None
    values = {}
    for key, name in names.items():
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
        if match is None:
            raise PassiveError(f"{path}: no {name}")
        values[key] = float(match.group(1)) + float(match.group(2))
    return values


def strip_ohms(w: float, l: float, rs: float, head: float, v_sub: float = -0.7) -> float:
    """One strip of the kit's xhigh_po model, at low voltage across it and v_sub from substrate to its end.

    ngspice takes the model's nominal temperature as 27 C, so no temperature term is applied.
    """
    width = w - DW - CROWDING * max(0.69 - w, 0.0)
    body = rs * (l - DL) / width
    substrate = lambda v: 1.2 + 41.26e-3 * math.tanh(8.697e-3 * (min(2 * v, 24) + 39.86))
    return 2 * HEAD * head / (width + HEAD_WIDTH) + body * substrate(v_sub) / substrate(0.0)


def unit_farads(w: float, l: float, ca: float, dw: float) -> float:
    return ca * (w + dw * 1e6) * (l + dw * 1e6)


_DEVICE = re.compile(r"^X\S+\s+(?P<nodes>(?:\S+\s+)+?)(?P<model>sky130_fd_pr__\S+)(?P<params>(?:\s+\w+=\S+)*)\s*$")
_CAPACITOR = re.compile(r"^C\S+\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


def netlist_devices(path: Path) -> tuple[list[tuple[float, float]], list[tuple[float, float]], float]:
    """(strips, units, plate wiring) of a cell's netlist, ours or Magic's extraction.

    Strips and units are (w, l) in um, the strips taken in series and the units in
    parallel. The plate wiring is the capacitance in F that joins the cell's first
    two ports, which an extracted netlist may add beside the units.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PassiveError(f"{path}: {error.strerror}") from None
    ports = next((line.split()[2:4] for line in lines if line.lower().startswith(".subckt")), None)
    if ports is None or len(ports) < 2:
        raise PassiveError(f"{path}: no subcircuit with two ports")
    strips, units, wiring = [], [], 0.0
    for line in lines:
        if line.startswith("X"):
            match = _DEVICE.match(line)
            params = dict(item.split("=", 1) for item in match.group("params").split()) if match else {}
            model = match.group("model") if match else ""
            try:
                if model.startswith("sky130_fd_pr__res_xhigh_po_"):
                    strips.append((float(model.rsplit("_", 1)[1].replace("p", ".")), float(params["l"])))
                    continue
                if model == "sky130_fd_pr__cap_mim_m3_1":
                    units.append((float(params["w"]), float(params["l"])))
                    continue
            except (KeyError, ValueError):
                pass
            raise PassiveError(f"{path}: not a resistor strip or a MIM unit: {line}")
        if line.startswith("C"):
            match = _CAPACITOR.match(line)
            if match is None:
                raise PassiveError(f"{path}: unreadable capacitor: {line}")
            if {match.group(1), match.group(2)} == set(ports[:2]):
                wiring += float(match.group(3))
    if not strips and not units:
        raise PassiveError(f"{path}: no resistor strip or MIM unit")
    if strips and units:
        raise PassiveError(f"{path}: holds both resistor strips and MIM units")
    return strips, units, wiring


def hand_value(path: Path, res: str = "nom", cap: str = "nom", wiring: bool = True) -> float:
    """Ohms of the strips in series, or farads of the units in parallel (with the plate wiring), at the kit corners."""
    strips, units, between = netlist_devices(path)
    if strips:
        terms = kit_parameters("res", res)
        return sum(strip_ohms(w, l, terms["rs"], terms["head"]) for w, l in strips)
    terms = kit_parameters("cap", cap)
    return sum(unit_farads(w, l, terms["ca"], terms["dw"]) for w, l in units) + (between if wiring else 0.0)


def compare(values: Path, config: Path, netlists: Path, rows: dict[str, tuple[str, float]]) -> list[str]:
    """Lines 'row corner: measured, hand, difference' for each corner; raises on a miss or a gap."""
    try:
        corners = {entry["name"]: entry for entry in tomllib.loads(Path(config).read_text())["corner"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise PassiveError(f"{config}: no corners to read ({error})") from None
    try:
        with open(values, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise PassiveError(f"{values}: {error.strerror}") from None
    measured: dict[tuple[str, str], float] = {}
    for record in table:
        if record.get("row") in rows and record.get("where") in corners:
            try:
                measured[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise PassiveError(f"{values}: unreadable value in {record}") from None
    lines, misses = [], []
    for row, (cell, scale) in rows.items():
        for name, corner in corners.items():
            if (row, name) not in measured:
                raise PassiveError(f"{values}: no {row} at {name}")
            hand = hand_value(netlists / f"{cell}.spice", corner.get("res", "nom"), corner.get("cap", "nom")) / scale
            value = measured[(row, name)]
            difference = (value / hand - 1) * 100
            lines.append(f"{row} {name}: measured {value:.4f}, hand {hand:.4f}, {difference:+.2f} %")
            if abs(difference) > TOLERANCE_PCT:
                misses.append(lines[-1])
    if misses:
        raise PassiveError("off the hand value by more than {:g} %: {}".format(TOLERANCE_PCT, "; ".join(misses)))
    return lines


def devices_against_request(path: Path, request: float, limit_pct: float = 2.0) -> str:
    """The units or strips of an extracted netlist at tt against the requested value, without plate wiring."""
    value = hand_value(path, wiring=False)
    _, units, between = netlist_devices(path)
    difference = (value / request - 1) * 100
    line = f"{Path(path).stem} devices at tt: {value:.6g} against {request:g} ({difference:+.2f} %)"
    if units:
        line += f"; the extraction adds {between * 1e15:.1f} fF between the plates"
    if abs(difference) > limit_pct:
        raise PassiveError(f"{line}, outside +-{limit_pct:g} %")
    return line


def main(argv=None) -> int:
    parser = Parser(prog="python -m levbiquadlib.passives",
                                     description="hold the cells' resistor and capacitor figures of a sign-off run "
                                                 "against hand values at each corner")
    parser.add_argument("run", type=Path, help="the sign-off run's folder (build/signoff/cells)")
    parser.add_argument("--config", type=Path, default=Path("signoff/cells.toml"))
    args = parser.parse_args(argv)
    rows = {"res_corners": ("res", 1e3), "mim_corners": ("mim", 1e-12)}
    netlists = args.run / "netlists"
    try:
        lines = compare(args.run / "spec/values.csv", args.config, netlists, rows)
        lines.append(devices_against_request(netlists / "mim.spice", 4e-12))
    except PassiveError as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
