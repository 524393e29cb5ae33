"""Recorded attempts on the integrating biquad's rows: its schematic with variant leads and cells,
the vm and supply benches at tt, ss and ff with the committed cell netlists. Run from the project's root:

    python benches/integrating/attempts.py [B1 B2 ...] [-j 6]
    python benches/integrating/attempts.py --grid 600,700,800 250,300,350,400 [-j 6]
"""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
# benches/ comes first, so that attempts is the paper form's script, whose table this one prints with
sys.path.insert(0, str(HERE.parent))
from levbiquadlib import spice  # noqa: E402
from levbiquadlib.blocks.biquad import LEADS, Biquad  # noqa: E402
from levbiquadlib.blocks.ddcc import integrating_cells  # noqa: E402
import block  # noqa: E402
from attempts import CORNERS, table  # noqa: E402

# node a's MOS capacitor as the sizing draws it, and a MIM of the same value at tt
NODE_A_MOS = "sky130_fd_pr__nfet_01v8_lvt w=2 l=11.85"
NODE_A_MIM = "XCAM ca VSS sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7"

# name: what changed, the lead capacitors (Cp1, Cp2), whether node a's capacitor is a MIM and
# the sizing keywords that differ from the cells as signed off (then drawn from the sizing code,
# without the layout's dummy devices)
ATTEMPTS = {
    "B1": ("the cells as signed off, no lead capacitors", (0, 0), False),
    "B2": ("knob L, Cp1 across R1 and Cp2 across R2 as built", LEADS, False),
    "B2b": ("knob L at 600 and 400 fF", (600e-15, 400e-15), False),
    "B2c": ("knob L at 800 and 300 fF", (800e-15, 300e-15), False),
    "B3": ("node a's capacitor on a MIM in every DDCC, so that the followers' lag follows C, "
           "with knob L at 750 and 500 fF", (750e-15, 500e-15), True),
    "B4": ("node a's capacitor cut from 380 to 170 fF in every DDCC, so that the followers lag less, "
           "with knob L at 200 and 100 fF", (200e-15, 100e-15), False, {"c_a": 170e-15}),
}


def on_mim(text: str) -> str:
    """A cell netlist with node a's MOS capacitor fingers replaced by one MIM of the same value."""
    lines = text.splitlines()
    fingers = [index for index, line in enumerate(lines)
               if line.split()[1:5] == ["VSS", "ca", "VSS", "VSS"] and line.endswith(NODE_A_MOS)]
    if not fingers:
        raise ValueError("no node a capacitor fingers in the netlist")
    lines[fingers[0]] = NODE_A_MIM
    return "\n".join(line for index, line in enumerate(lines) if index not in fingers[1:]) + "\n"


def netlists(name: str, folder: Path) -> list[str]:
    _, leads, mim, *sizing = ATTEMPTS[name]
    return write_netlists(leads, mim, folder, sizing[0] if sizing else None)


def resized(changes: dict) -> dict[str, str]:
    """The integrating cells' schematic netlists from the sizing code with some keywords changed."""
    return {cell: sizing.netlist(cell, variant) for cell, (variant, sizing) in integrating_cells(changes=changes).items()}


def write_netlists(leads: tuple, mim: bool, folder: Path, changes: dict | None = None) -> list[str]:
    folder.mkdir(parents=True, exist_ok=True)
    if changes:
        texts = resized(changes)
    else:
        texts = {cell: (ROOT / "netlists" / f"{cell}.spice").read_text() for cell in integrating_cells()}
    if mim:
        texts = {cell: on_mim(text) for cell, text in texts.items()}
    texts["biquad_integrating"] = Biquad(form="integrating", leads=leads).spice()
    paths = []
    for cell, text in texts.items():
        path = folder / f"{cell}.spice"
        path.write_text(text)
        paths.append(str(path))
    return paths


def run(name: str, corner: str, folder: Path, leads: tuple | None = None) -> dict[str, float]:
    paths = netlists(name, folder / name / corner) if leads is None else write_netlists(leads, False, folder / name / corner)
    figures = {}
    for deck in (block.vm(), block.supply()):
        figures.update(spice.run(deck, paths, corner, workdir=str(folder), timeout=900))
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("names", nargs="*", help=f"attempts to run, of {', '.join(ATTEMPTS)} (all by default)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--grid", nargs=2, metavar=("CP1", "CP2"),
                        help="knob L over every pair of the two comma-separated lists of fF, with the cells as signed off")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.exit(2, "attempts: --jobs must be at least 1\n")
    if args.grid:
        try:
            first, second = (femtofarads(text) for text in args.grid)
        except ValueError as error:
            parser.exit(2, f"attempts: {error}\n")
        return grid(first, second, jobs=args.jobs)
    names = args.names or list(ATTEMPTS)
    unknown = [name for name in names if name not in ATTEMPTS]
    if unknown:
        parser.exit(2, f"attempts: unknown attempt {', '.join(unknown)}\n")
    table(ATTEMPTS, names, run, args.jobs)
    return 0


def femtofarads(text: str) -> list[float]:
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise ValueError(f"'{text}' is not a list of fF") from None
    if any(not 0 <= value <= 2000 for value in values):
        raise ValueError(f"'{text}' holds a lead outside 0 to 2000 fF")
    return values


def grid(first: list[float], second: list[float], jobs: int) -> int:
    pairs = [(one, two) for one in first for two in second]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(jobs) as pool:
        runs = {(pair, corner): pool.submit(run, f"{pair[0]:g}_{pair[1]:g}", corner, Path(scratch),
                                            (pair[0] * 1e-15, pair[1] * 1e-15))
                for pair in pairs for corner in CORNERS}
        print(f"{'Cp1 fF':>7s} {'Cp2 fF':>7s} " + " ".join(f"{corner + ' ' + figure:>14s}" for corner in CORNERS
                                                        for figure in ("f0_err_pct", "q", "notch_db")))
        for pair in pairs:
            cells = [runs[(pair, corner)].result()[figure] for corner in CORNERS for figure in ("f0_err_pct", "q", "notch_db")]
            print(f"{pair[0]:7g} {pair[1]:7g} " + " ".join(f"{cell:14.4g}" for cell in cells), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
