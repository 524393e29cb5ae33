"""Command line: python -m levbiquadlib views | cell | ddcc-report | characterise | proof | check."""

from __future__ import annotations

import os
import shutil
import sys
import tempfile
from pathlib import Path

from .cli import CommandError, Parser, add_cell, file_target, missing_folders, run_cell
from .units import QuantityError

CORNERS = ("tt", "ss", "ff")


def views(out: Path, commit: bool) -> None:
    from .blocks.ddcc import cell, cells, integrating_cells

    for kind in ("gds", "spice", "lef"):
        (out / kind).mkdir(parents=True, exist_ok=True)
    for name, (variant, sizing) in {**cells(), **integrating_cells()}.items():
        block = cell(name, variant, sizing)
        with tempfile.TemporaryDirectory(dir=out) as staging:
            written = block.write(staging)
            for suffix, path in written.items():
                os.replace(path, out / suffix.lstrip(".") / path.name)
        print(f"{name}: {out}/gds/{name}.gds, spice, lef", file=sys.stderr)
        if commit:
            shutil.copy(out / "spice" / f"{name}.spice", Path("netlists") / f"{name}.spice")
            shutil.copy(out / "lef" / f"{name}.lef", Path("lef") / f"{name}.lef")

    # the biquads have a schematic only so far
    from .blocks.biquad import Biquad
    for form in ("paper", "integrating"):
        block = Biquad(form=form)
        written = block.write(out / "spice")
        print(f"{block.name}: {written} (schematic)", file=sys.stderr)
        if commit:
            shutil.copy(written, Path("netlists") / f"{block.name}.spice")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["characterise"]:
        from .characterise import main as characterise
        return characterise(argv[1:])
    if argv[:1] == ["check"]:
        from .checks import main as check
        return check(argv[1:])
    parser = Parser(prog="python -m levbiquadlib")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND", required=True)
    view = commands.add_parser("views", help="write the GDS, SPICE and LEF of every cell")
    view.add_argument("-o", "--out", default="build", type=Path, help="output folder (default build)")
    view.add_argument("--commit", action="store_true", help="also refresh netlists/ and lef/")
    add_cell(commands)
    report = commands.add_parser("ddcc-report", help="size the DDCC and simulate the sizing figures")
    report.add_argument("-o", "--out", type=Path, help="write the report here as well")
    report.add_argument("--corners", default=",".join(CORNERS), help=f"comma-separated, from {', '.join(CORNERS)}")
    report.add_argument("--form", choices=("paper", "integrating"), default="paper",
                        help="the cells of the paper's form (default) or of the integrating form")
    commands.add_parser("characterise", help="tracking errors of the DDCC from signoff's bench runs")
    proof = commands.add_parser("proof", help="the ideal network of one form in ngspice against the sympy model")
    proof.add_argument("--form", choices=("paper", "integrating"), default="paper",
                       help="the paper's form (default) or the integrating form")
    proof.add_argument("--deck", type=Path, help="write the ideal network's deck here and run nothing")
    commands.add_parser("check", help="guard-ring closure and centroid symmetry of GDS files")
    args = parser.parse_args(argv)
    prog = f"{parser.prog} {args.command}" + (f" {args.kind}" if args.command == "cell" else "")
    try:
        if args.command == "views":
            for kind in ("gds", "spice", "lef"):
                missing_folders(args.out / kind, "-o")
            views(args.out, args.commit)
        elif args.command == "cell":
            for path in run_cell(args):
                print(path)
        elif args.command == "ddcc-report":
            corners = args.corners.split(",")
            unknown = [corner for corner in corners if corner not in CORNERS]
            if unknown:
                raise CommandError("--corners", f"{', '.join(map(repr, unknown))} is not one of {', '.join(CORNERS)}")
            if args.out:
                file_target(args.out, "-o")
            from .blocks.ddcc_report import report, report_integrating
            make_report = report_integrating if args.form == "integrating" else report
            text = make_report(corners)
            print(text)
            if args.out:
                temporary = args.out.with_suffix(".tmp")
                temporary.write_text(text)
                os.replace(temporary, args.out)
        elif args.command == "proof":
            from .proof import ProofError, deck, report as proof_report
            if args.deck:
                # the deck replaces its target, so a device or folder there is refused
                file_target(args.deck, "--deck")
                temporary = args.deck.with_suffix(".tmp")
                temporary.write_text(deck(form=args.form))
                os.replace(temporary, args.deck)
            else:
                try:
                    print(proof_report(args.form))
                except ProofError as error:
                    print(f"{prog}: {error}", file=sys.stderr)
                    return 1
    except (CommandError, QuantityError) as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
