"""Running ngspice decks of benches/ on our own netlists, one thread and one folder a run."""

from __future__ import annotations

import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "biquad.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s+at\s*=\s*\S+)?\s*$")


class SimulationError(RuntimeError):
    pass


def parse_figures(text: str) -> dict[str, float]:
    """'name = number' lines as ngspice prints them (meas, print, echo)."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable figure line: {line!r}") from None
    return figures


def corners(limits: Path = LIMITS) -> dict[str, dict]:
    """The corners of the locked specification, with the resistor and capacitor corner each pairs."""
    try:
        table = tomllib.loads(limits.read_text())
        found = {entry["name"]: entry for entry in table["corner"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{limits}: no corners to read ({error})") from None
    return found


def model_lines(corner: str, limits: Path = LIMITS) -> list[str]:
    """The kit's model files for one corner of a configuration, as signoff puts them together."""
    known = corners(limits)
    if corner not in known:
        raise SimulationError(f"unknown corner '{corner}'")
    entry = known[corner]
    process = entry["process"]
    res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        if not (COMBINED / name).is_file():
            raise SimulationError(f"corner '{corner}': the kit has no {name}")
    return switches + [f".include {COMBINED / name}" for name in files] + [f".temp {entry.get('temp', 27)}"]


def prepare(deck: str, netlists: list[str], corner: str = "tt", values: dict | None = None,
            limits: Path = LIMITS) -> str:
    """The bench deck with the corner's models and our netlists put in after its title line."""
    models = model_lines(corner, limits)
    values = {"vdd": 1.4, **(values or {})}
    for key, value in values.items():
        deck = deck.replace("{" + key + "}", str(value))
    leftover = re.findall(r"\{(\w+)\}", deck.split(".control")[0])
    if leftover:
        raise SimulationError(f"deck needs values for {', '.join(sorted(set(leftover)))}")
    title, _, body = deck.partition("\n")
    head = models
    head += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join([title, *head, body])


def execute(text: str, folder: Path, timeout: int = 600) -> str:
    """Run one finished deck with ngspice in folder and return what it printed; any error fails."""
    path = Path(folder) / "bench.sp"
    path.write_text(text)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|failed", line, re.I) and "warning" not in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError("ngspice failed:\n" + "\n".join(errors[:10] or output.splitlines()[-20:]))
    return output


def run(deck: str, netlists: list[str], corner: str = "tt", values: dict | None = None,
        workdir: str | None = None, timeout: int = 600, limits: Path = LIMITS) -> dict[str, float]:
    """Run one deck and return its printed figures; any ngspice error fails the run."""
    text = prepare(deck, netlists, corner, values, limits)
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        output = execute(text, Path(folder), timeout)
    figures = parse_figures(output)
    if not figures:
        raise SimulationError("ngspice printed no figures")
    return figures
