"""Running ngspice decks of benches/ on our own netlists, one thread and one folder a run."""

from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff"}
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


def prepare(deck: str, netlists: list[str], corner: str = "tt", values: dict | None = None) -> str:
    """The bench deck with the corner's models and our netlists put in after its title line."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner '{corner}'")
    values = {"vdd": 1.4, **(values or {})}
    for key, value in values.items():
        deck = deck.replace("{" + key + "}", str(value))
    leftover = re.findall(r"\{(\w+)\}", deck.split(".control")[0])
    if leftover:
        raise SimulationError(f"deck needs values for {', '.join(sorted(set(leftover)))}")
    title, _, body = deck.partition("\n")
    head = [f".lib {MODELS} {CORNERS[corner]}"]
    head += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join([title, *head, body])


def run(deck: str, netlists: list[str], corner: str = "tt", values: dict | None = None,
        workdir: str | None = None, timeout: int = 600) -> dict[str, float]:
    """Run one deck and return its printed figures; any ngspice error fails the run."""
    text = prepare(deck, netlists, corner, values)
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        path = Path(folder) / "bench.sp"
        path.write_text(text)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                    text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|failed", line, re.I) and "warning" not in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError("ngspice failed:\n" + "\n".join(errors[:10] or output.splitlines()[-20:]))
    figures = parse_figures(output)
    if not figures:
        raise SimulationError("ngspice printed no figures")
    return figures
