"""Recorded attempts on the paper form's rows: the biquad's schematic with variant DDCC cells,
the vm and supply benches at tt, ss and ff. Run from the project's root:

    python benches/attempts.py [A0 A1 ...] [-j 6]
"""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).parent))
from levbiquadlib import spice  # noqa: E402
from levbiquadlib.blocks.biquad import Biquad  # noqa: E402
from levbiquadlib.blocks.ddcc import cells, size  # noqa: E402
from vm import deck as vm_deck  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FIGURES = ("f0_err_pct", "q", "notch_db", "idd_ua", "ring_atten_db")

# name: what changed, size() arguments of DDCC1 and DDCC3, and DDCC2 ("ddcc" for a plain
# cell of the default sizing, "out" for the biquad's ddcc_out)
ATTEMPTS = {
    "A0": ("three cells of the default sizing", {}, {}, "ddcc"),
    "A1": ("DDCC2 of its own for R4 (ddcc_out)", {}, {}, "out"),
    "A2": ("A1, node a's resistor cut from 37 to 12 kOhm in DDCC1 and DDCC3",
           {"r_a": 12e3}, {"r_a": 12e3}, "out"),
    "A2b": ("A1, node a's resistor at 10 kOhm", {"r_a": 10e3}, {"r_a": 10e3}, "out"),
    "A2c": ("A1, node a's resistor at 8 kOhm", {"r_a": 8e3}, {"r_a": 8e3}, "out"),
    "A2d": ("A1, node a's resistor at 6 kOhm", {"r_a": 6e3}, {"r_a": 6e3}, "out"),
    "A3": ("A1, Z stages of DDCC1 x0.75 and DDCC3 x1.25 (knob C)",
           {"z_ratio": 0.75}, {"z_ratio": 1.25}, "out"),
    "A4": ("A2d, Z stages of DDCC1 x0.875 and DDCC3 x0.5",
           {"r_a": 6e3, "z_ratio": 0.875}, {"r_a": 6e3, "z_ratio": 0.5}, "out"),
    "A5": ("A2, Z stages of DDCC1 x0.75 and DDCC3 x0.5",
           {"r_a": 12e3, "z_ratio": 0.75}, {"r_a": 12e3, "z_ratio": 0.5}, "out"),
    "A5b": ("A5 with node a's resistor at 14 kOhm",
            {"r_a": 14e3, "z_ratio": 0.75}, {"r_a": 14e3, "z_ratio": 0.5}, "out"),
    "A6": ("A5 with node a's resistor at 11 kOhm, for the spread of Q",
           {"r_a": 11e3, "z_ratio": 0.75}, {"r_a": 11e3, "z_ratio": 0.5}, "out"),
    "A6b": ("A5 with node a's resistor at 11.5 kOhm (the cells as built)",
            {"r_a": 11.5e3, "z_ratio": 0.75}, {"r_a": 11.5e3, "z_ratio": 0.5}, "out"),
}


def netlists(name: str, folder: Path) -> list[str]:
    _, ddcc1, ddcc3, ddcc2 = ATTEMPTS[name]
    folder.mkdir(parents=True, exist_ok=True)
    texts = {
        "ddcc_minus": size(**ddcc1).netlist("ddcc_minus", "minus"),
        "ddcc": size(**ddcc3).netlist("ddcc", "plus"),
        "ddcc_out": (size().netlist("ddcc_out", "plus") if ddcc2 == "ddcc"
                     else cells()["ddcc_out"][1].netlist("ddcc_out", "plus")),
        "biquad": Biquad().spice(),
    }
    paths = []
    for cell, text in texts.items():
        path = folder / f"{cell}.spice"
        path.write_text(text)
        paths.append(str(path))
    return paths


def run(name: str, corner: str, folder: Path) -> dict[str, float]:
    paths = netlists(name, folder / name / corner)
    figures = {}
    for deck in (vm_deck(), (ROOT / "benches" / "supply.sp").read_text()):
        figures.update(spice.run(deck, paths, corner, workdir=str(folder), timeout=900))
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("names", nargs="*", help=f"attempts to run, of {', '.join(ATTEMPTS)} (all by default)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    names = args.names or list(ATTEMPTS)
    unknown = [name for name in names if name not in ATTEMPTS]
    if unknown:
        parser.exit(2, f"attempts: unknown attempt {', '.join(unknown)}\n")
    if args.jobs < 1:
        parser.exit(2, "attempts: --jobs must be at least 1\n")
    table(ATTEMPTS, names, run, args.jobs)
    return 0


def table(attempts: dict, names: list[str], run, jobs: int) -> None:
    """Run each named attempt at every corner, jobs at once, and print its figures and what it changed."""
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(jobs) as pool:
        runs = {(name, corner): pool.submit(run, name, corner, Path(scratch)) for name in names for corner in CORNERS}
        print(f"{'attempt':8s} {'corner':6s} " + " ".join(f"{figure:>13s}" for figure in FIGURES))
        for (name, corner), job in runs.items():
            figures = job.result()
            print(f"{name:8s} {corner:6s} " + " ".join(f"{figures[figure]:13.4g}" for figure in FIGURES), flush=True)
        for name in names:
            print(f"{name}: {attempts[name][0]}")


if __name__ == "__main__":
    sys.exit(main())
