"""Guard-ring and centroid checks that read a layout's GDS alone."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from .. import tech

USAGE = "usage: python -m levbiquadlib check FILE.gds [FILE.gds ...]"

# every GDS stream opens with a 6-byte HEADER record: length 6, record type 0, data type 2
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """A file that cannot be judged: missing, unreadable, not GDS, or without a single top cell."""


@dataclass
class Layout:
    """The flattened top cell of one GDS file, with its shapes by the layer names of tech.LAYERS."""

    path: Path
    layout: object
    top: object

    @property
    def name(self) -> str:
        return self.path.name

    @property
    def dbu(self) -> float:
        return self.layout.dbu

    def layer(self, name: str, datatype: int | None = None) -> int:
        number, drawn = tech.LAYERS[name]
        return self.layout.layer(number, drawn if datatype is None else datatype)

    def region(self, name: str):
        import klayout.db as kdb

        return kdb.Region(self.top.begin_shapes_rec(self.layer(name))).merged()

    def um(self, value) -> float:
        return value * self.dbu

    def at(self, x, y) -> str:
        """A point in database units written in um."""
        return f"({self.um(x):.3f}, {self.um(y):.3f})"


def read(path) -> Layout:
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error.strerror})") from None
    if not head:
        raise LayoutError(f"{path}: empty file")
    # KLayout guesses the format, so a text file could pass as DXF or CIF without this
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream")
    options = kdb.LoadLayoutOptions()
    options.warn_level = 0
    layout = kdb.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).split("\n")[0].split(", in file:")[0]
        raise LayoutError(f"{path}: garbled GDS ({reason})") from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}); one is needed")
    top = layout.cell(tops[0])
    top.flatten(True)
    return Layout(path, layout, top)


def check(layout: Layout) -> tuple[list[str], str]:
    """Failures of one layout, one line each, and the summary of what was judged."""
    from .centroid import check_rows
    from .ring import check_rings

    ring_failures, rings = check_rings(layout)
    row_failures, rows = check_rows(layout)
    failures = [f"{layout.name}: {line}" for line in ring_failures + row_failures]
    summary = (f"{layout.name}: {rings} ring{'s' * (rings != 1)} and {rows} row{'s' * (rows != 1)} "
               f"of two or more devices judged, no failure")
    return failures, summary


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv:
        print(f"check: no GDS file given ({USAGE})", file=sys.stderr)
        return 2
    for argument in argv:
        if argument.startswith("-"):
            print(f"check: unknown option {argument} ({USAGE})", file=sys.stderr)
            return 2
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        print("check: KLayout's Python module (klayout) is not installed", file=sys.stderr)
        return 2

    # every file is read before any is judged, so that a bad argument stops the command
    try:
        layouts = [read(argument) for argument in argv]
    except LayoutError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2

    status = 0
    for layout in layouts:
        failures, summary = check(layout)
        for line in failures:
            print(line)
        if failures:
            status = 1
        else:
            print(summary)
    return status
