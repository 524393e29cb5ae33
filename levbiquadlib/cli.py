"""The cell command, and what every command shares: one-line errors and output folders."""

from __future__ import annotations

import argparse
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import tech
from .checks import GDS_HEADER
from .geometry import Box, Drawing, rect, snap, snap_up
from .prims.base import Primitive, cell_name, net_name
from .prims.mim import MimArray
from .prims.mirror import Mirror
from .prims.pair import STYLES, Pair
from .prims.res import PolyResistor
from .prims.ring import CLEARANCE, TAPS, GuardRing, Guarded
from .units import QuantityError, count, length_um, ratio

# primitive fields and the flags that set them
FLAGS = {
    "device": "--dev", "w": "--w", "l": "--l", "fingers": "--m", "m": "--m", "style": "--style",
    "ratio": "--ratio", "c": "--c", "unit": "--unit", "r": "--r", "units": "--units", "name": "--name",
    "tap": "--tap", "net": "--net", "clearance": "--clearance", "around": "--around",
}

_METALS = ("li1", "met1", "met2", "met3", "met4")
_NUMBER = re.compile(r"\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*")

# The n-well of a ring around a GDS is a band, not a cover, because the cell
# inside may hold NMOS. The band is nwell.1 wide, so it reaches this far
# inside the tap.
BAND_INSET = round(tech.NWELL_WIDTH - tech.NWELL_ENCL_NTAP - tech.TAP_WIDTH, 3)


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors are one line on stderr with exit code 2."""

    def __init__(self, *args, **kwargs):
        kwargs.setdefault("allow_abbrev", False)
        super().__init__(*args, **kwargs)

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {' '.join(message.split())}\n")


class CommandError(Exception):
    """Bad input found by the command line itself, with the flag it concerns."""

    def __init__(self, flag: str, message: str):
        super().__init__(f"{flag}: {message}")
        self.flag = flag


def flagged(error: QuantityError) -> CommandError:
    """The primitive's complaint about one of its fields, told against the flag that set it."""
    message = str(error).removeprefix(f"{error.argument}: ")
    return CommandError(FLAGS.get(error.argument, error.argument), message)


def microns(text: str):
    """A bare number on the command line is in um; a quantity with a prefix (500n, 0.5u) is passed on as it is."""
    return float(text) if _NUMBER.fullmatch(text) else text


def missing_folders(path: Path, flag: str) -> list[Path]:
    """The folders that writing into `path` would make, outermost first, or CommandError if it cannot be made."""
    missing, here = [], Path(path)
    while not here.exists():
        if here.is_symlink():
            raise CommandError(flag, f"{path} cannot be made: {here} is a broken link")
        missing.append(here)
        here = here.parent
    if not here.is_dir():
        raise CommandError(flag, f"{path} cannot be made: {here} is not a folder")
    if not os.access(here, os.W_OK | os.X_OK):
        raise CommandError(flag, f"{path} cannot be made: {here} is not writable")
    return missing[::-1]


def file_target(path: Path, flag: str) -> None:
    """A file that is replaced whole must go into a folder that exists, and must not be a folder itself."""
    if path.exists() and not path.is_file():
        raise CommandError(flag, f"{path} is not a regular file")
    if not path.parent.is_dir():
        raise CommandError(flag, f"{path.parent} is not a folder")


# a GDS cell inside a ring

def _quietly(call):
    """gdstk reports a bad file on the C stderr before it raises, so that stream is shut for the call."""
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as sink:
            os.dup2(sink.fileno(), 2)
            return call()
    finally:
        os.dup2(saved, 2)
        os.close(saved)


def read_top_cell(path: Path) -> gdstk.Cell:
    if not path.exists():
        raise QuantityError("around", f"{path} does not exist")
    if not path.is_file():
        raise QuantityError("around", f"{path} is not a regular file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise QuantityError("around", f"{path} cannot be read ({error.strerror})") from None
    if head != GDS_HEADER:
        raise QuantityError("around", f"{path} is not a GDS file")
    try:
        library = _quietly(lambda: gdstk.read_gds(str(path), unit=1e-6))
    except (OSError, RuntimeError):
        raise QuantityError("around", f"{path} is a damaged GDS file") from None
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise QuantityError("around", f"{path} has {len(tops)} top cells ({names}) where one is needed")
    top = tops[0]
    if top.bounding_box() is None:
        raise QuantityError("around", f"cell {top.name} of {path} is empty")
    return top


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    extras: tuple[str, ...]
    body: tuple[str, ...]
    rest: tuple[str, ...]


def read_subcircuit(path: Path, cell: str) -> Subcircuit:
    """The subcircuit `cell` of a SPICE file, and the file's other statements (other subcircuits, includes)."""
    if not path.is_file():
        raise QuantityError("around", f"{path}, the netlist of {cell}, is not beside the GDS")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise QuantityError("around", f"{path} cannot be read ({error})") from None

    # continuation lines joined, comments and blank lines dropped
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    start = next((i for i, line in enumerate(lines) if line.split()[0].lower() == ".subckt"
                  and len(line.split()) > 1 and line.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise QuantityError("around", f"{path} holds no subcircuit {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[0].lower() in (".ends", ".subckt")), None)
    if end is None or lines[end].split()[0].lower() != ".ends":
        raise QuantityError("around", f"subcircuit {cell} of {path} is not closed by .ends before the next .subckt")
    words = lines[start].split()[2:]
    split = next((i for i, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
    ports = tuple(words[:split])
    if not ports:
        raise QuantityError("around", f"subcircuit {cell} of {path} has no ports")
    rest = tuple(line for line in lines[:start] + lines[end + 1:] if line.split()[0].lower() != ".end")
    return Subcircuit(cell, ports, tuple(words[split:]), tuple(lines[start + 1:end]), rest)


def _metal_pins(cell: gdstk.Cell, ports: tuple[str, ...]) -> dict[str, list[tuple[str, Box]]]:
    """Each port label of `cell` on a metal, with the metal shapes under it."""
    numbers = {tech.LAYERS[metal][0]: metal for metal in _METALS}
    pins: dict[str, list[tuple[str, Box]]] = {}
    for text in cell.labels:
        metal = numbers.get(text.layer)
        if metal is None or text.text not in ports:
            continue
        found = []
        for datatype in (tech.LAYERS[metal][1], tech.PIN_PURPOSE):
            found = [p for p in cell.polygons if (p.layer, p.datatype) == (text.layer, datatype) and p.contain(text.origin)]
            if found:
                break
        if not found:
            raise QuantityError("around", f"label {text.text} of {cell.name} at {text.origin} has no {metal} under it")
        for polygon in found:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            pins.setdefault(text.text, []).append((metal, Box(snap(x0), snap(y0), snap(x1), snap(y1))))
    return pins


@dataclass(frozen=True)
class Enclosure(Primitive):
    """The top cell of a GDS, copied flat, inside a tap ring on `net`.

    around is the GDS file, with the cell's subcircuit in the .spice file
    beside it. tap is "ntap" or "ptap", net the ring's net (VDD for ntap and
    VSS for ptap by default), clearance the space in um from the cell's
    bounding box to the ring's tap, and name the new cell. The ports are the
    cell's own, then the ring net.
    """

    around: Path
    tap: str = "ntap"
    net: str | None = None
    clearance: float = CLEARANCE
    name: str = "ring"
    inner: gdstk.Cell = field(init=False, repr=False, compare=False)
    netlist: Subcircuit = field(init=False, repr=False, compare=False)
    pins: dict = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        set_ = object.__setattr__
        if self.tap not in TAPS:
            raise QuantityError("tap", f"unknown tap {self.tap!r} (ptap or ntap)")
        set_(self, "net", net_name(self.net or ("VDD" if self.tap == "ntap" else "VSS"), "net"))
        asked = length_um(self.clearance, "clearance", lo=CLEARANCE)
        set_(self, "name", cell_name(self.name))

        path = Path(self.around)
        top = read_top_cell(path)
        inner = top.copy(self.name).flatten()
        netlist = read_subcircuit(path.with_suffix(".spice"), top.name)
        if any(line.split()[0].lower() == ".subckt" and line.split()[1].lower() == self.name.lower()
               for line in netlist.rest):
            raise QuantityError("name", f"{self.name} is already a subcircuit of {path.with_suffix('.spice')}")
        pins = _metal_pins(inner, netlist.ports)
        unlabelled = [port for port in netlist.ports if port not in pins]
        if unlabelled:
            raise QuantityError("around", f"{', '.join(unlabelled)} of {top.name} has no label on a metal in {path}")
        set_(self, "around", path)
        set_(self, "inner", inner)
        set_(self, "netlist", netlist)
        set_(self, "pins", pins)
        set_(self, "clearance", snap_up(max(asked, self.least_clearance())))

    def least_clearance(self) -> float:
        """The clearance that keeps the ring's well and tap clear of the cell inside."""
        (x0, y0), (x1, y1) = self.inner.bounding_box()
        wells = [p.bounding_box() for p in self.inner.polygons if (p.layer, p.datatype) == tech.LAYERS["nwell"]]
        inset = None
        if wells:
            inset = min(min(low[0] for low, _ in wells) - x0, min(low[1] for low, _ in wells) - y0,
                        x1 - max(high[0] for _, high in wells), y1 - max(high[1] for _, high in wells))
        if self.tap == "ptap":
            return CLEARANCE if inset is None else max(CLEARANCE, tech.HVNWELL_SPACE_PTAP - inset)
        # the thick-oxide spacing to n-diffusion covers the thin-oxide one
        least = BAND_INSET + tech.HVNWELL_SPACE_NDIFF
        if inset is not None:
            least = max(least, BAND_INSET + tech.NWELL_SPACE - inset)
        return max(CLEARANCE, least)

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((*self.netlist.ports, self.net)))

    def spice(self) -> str:
        lines = [f"* {self.name}: generated by python -m levbiquadlib cell ring around {self.netlist.name}; do not edit",
                 *self.netlist.rest,
                 " ".join((".subckt", self.name, *self.ports, *self.netlist.extras)),
                 *self.netlist.body, ".ends", ""]
        return "\n".join(lines)

    def drawing(self) -> Drawing:
        drawing = Drawing(gdstk.Cell(self.name), self.ports)
        drawing.cell.add(*[p.copy() for p in self.inner.polygons], *[p.copy() for p in self.inner.paths],
                         *[text.copy() for text in self.inner.labels])
        for net, shapes in self.pins.items():
            for layer, box in shapes:
                drawing.add_pin(net, layer, box)

        (x0, y0), (x1, y1) = self.inner.bounding_box()
        ring = GuardRing(self.tap, self.net, (x0, y0, x1, y1), self.clearance, name=f"{self.name}_ring")
        scratch = Drawing(gdstk.Cell(ring.name), ring.ports)
        ring.draw(scratch)
        scratch.cell.remove(*[p for p in scratch.cell.polygons if (p.layer, p.datatype) == tech.LAYERS["nwell"]])
        drawing.merge(scratch)
        for track in scratch.tracks[self.net]:
            drawing.add_pin(self.net, track.layer, track.box)
        if self.tap == "ntap":
            outer = ring.outer.grow(tech.NWELL_ENCL_NTAP)
            inner = ring.inner.grow(-BAND_INSET)
            for side in (Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                         Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)):
                rect(drawing.cell, "nwell", side)
        drawing.to_origin()
        return drawing


# the cell command

def _pair(args) -> Primitive:
    pair = Pair(args.dev, microns(args.w), microns(args.l), args.m, args.style)
    return Guarded(pair, name=args.name)


def _mirror(args) -> Primitive:
    parts = ratio(args.ratio, "ratio")
    fingers = count(args.m, "m", lo=2)
    if fingers % 2:
        raise QuantityError("m", f"{fingers} is odd; fingers come in two-finger units around a drain")
    scaled = ":".join(str(part * fingers // 2) for part in parts)
    try:
        mirror = Mirror(args.dev, microns(args.w), microns(args.l), scaled)
    except QuantityError as error:
        if error.argument == "ratio":
            raise QuantityError("ratio", f"{args.ratio} at --m {fingers}: {str(error).removeprefix('ratio: ')}") from None
        raise
    return Guarded(mirror, name=args.name)


def _mim(args) -> Primitive:
    return MimArray(args.c, args.unit, top="TOP", bottom="BOT", name=args.name)


def _res(args) -> Primitive:
    resistor = PolyResistor(args.r, microns(args.w), args.units, r0="A", r1="B", body="VSS")
    return Guarded(resistor, name=args.name)


def _ring(args) -> Primitive:
    return Enclosure(Path(args.around), args.tap, args.net, microns(args.clearance), args.name)


BUILDERS = {"pair": _pair, "mirror": _mirror, "mim": _mim, "res": _res, "ring": _ring}

RING_HELP = """\
The cell is copied flat into NAME and a contacted tap ring is drawn around
its bounding box. An n-tap ring stands in an n-well band of its own, so it
can go around NMOS as well. When the cell holds n-well, the clearance grows
so that the band keeps 1.27 um (nwell.2a) from it. A p-tap ring ties the
substrate under it to --net. Every p-tap inside the cell ties the same
substrate, so a p-tap ring on another net than those taps shorts the two
nets through the substrate, and LVS finds them merged. Give a p-tap ring the
substrate net of the cell inside (VSS for our cells).
"""


def add_cell(commands) -> None:
    """The cell command and its five kinds, under the main parser's commands."""
    cell = commands.add_parser("cell", help="write one primitive's SPICE, GDS and LEF",
                               description="Write NAME.spice, NAME.gds and NAME.lef of one primitive into a folder, "
                                           "and print their paths. Bad input exits 2 and writes nothing.")
    kinds = cell.add_subparsers(dest="kind", metavar="KIND", required=True)
    devices = ", ".join(tech.DEVICES)

    def kind(name, help, description):
        parser = kinds.add_parser(name, help=help, description=description,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
        parser.add_argument("-o", "--out", default=Path("."), metavar="DIR", type=Path,
                            help="folder for the three files, made if it does not exist (default: the current folder)")
        parser.add_argument("--name", default=name, help=f"cell and file name (default {name})")
        return parser

    def mos(parser, fingers_help):
        parser.add_argument("--dev", required=True, metavar="DEVICE", help=f"device, one of {devices}")
        parser.add_argument("--w", required=True, metavar="UM", help="finger width in um (4, or 4u)")
        parser.add_argument("--l", required=True, metavar="UM", help="gate length in um (0.5, or 500n)")
        parser.add_argument("--m", default="4", metavar="N", help=fingers_help)

    pair = kind("pair", "a differential pair in a tap ring on its body net",
                "A pair of devices A and B with a common source, in a tap ring on the body net B\n"
                "(a p-tap ring for NMOS, an n-tap ring in n-well for PMOS). The ports are DA DB\n"
                "GA GB S B. With --w 4 --m 4 each device has four fingers 4 um wide, in two\n"
                "units drawn ABBA.")
    mos(pair, "fingers of each device, even because fingers come in two-finger units around a drain (default 4)")
    pair.add_argument("--style", default="centroid", metavar="STYLE",
                      help=f"{' or '.join(STYLES)} (default centroid, ABBA for --m 4)")

    mirror = kind("mirror", "a current mirror in a tap ring on its body net",
                  "A mirror with a diode reference, its devices interleaved about one centroid, in\n"
                  "a tap ring on the body net B. The ports are G S D1 D2 ... B, where G is the\n"
                  "reference's gate and drain. --m counts the fingers for each 1 of the ratio, so\n"
                  "--ratio 1:2 --m 4 gives the reference 4 fingers and the output 8.")
    mos(mirror, "fingers for each 1 of the ratio, even (default 4, so that every device of 1:1:1 has two units "
                "and the three share one centroid)")
    mirror.add_argument("--ratio", required=True, help="reference first, whole numbers such as 1:1:1 or 1:2")

    mim = kind("mim", "a MIM capacitor array",
               "Equal square units of sky130_fd_pr__cap_mim_m3_1 with the top plate on TOP and\n"
               "the bottom plate on BOT. There is no ring, because a MIM array has no device in\n"
               "a well.")
    mim.add_argument("--c", required=True, metavar="F", help="capacitance in F with an SI prefix (4p)")
    mim.add_argument("--unit", metavar="F", help="capacitance of one unit in F (default 250f units, at most 400)")

    res = kind("res", "an xhigh_po poly resistor in a p-tap ring on VSS",
               "Straight sky130_fd_pr__res_xhigh_po strips in series from A to B, in a p-tap\n"
               "ring on the body net VSS.")
    res.add_argument("--r", required=True, metavar="OHM", help="resistance in ohm with an SI prefix (10k)")
    res.add_argument("--w", default="0.35", metavar="UM",
                     help=f"strip width in um, one of {', '.join(map(str, tech.RES_WIDTHS))} (default 0.35)")
    res.add_argument("--units", metavar="N", help="strip count (default: the count nearest to a square outline)")

    ring = kind("ring", "a tap ring around the top cell of a GDS file", RING_HELP)
    ring.add_argument("--around", required=True, metavar="FILE.gds",
                      help="GDS file with one top cell, and FILE.spice beside it holding that cell's subcircuit")
    ring.add_argument("--tap", default="ntap", choices=tuple(TAPS), help="ntap (default) or ptap")
    ring.add_argument("--net", help="net of the ring (default VDD for ntap, VSS for ptap)")
    ring.add_argument("--clearance", default=str(CLEARANCE), metavar="UM",
                      help=f"space in um from the cell's bounding box to the ring's tap (default {CLEARANCE}, "
                           f"grown where the rules need more)")


def run_cell(args) -> list[Path]:
    """Build the primitive, check the folder, write the three files and return their paths."""
    try:
        primitive = BUILDERS[args.kind](args)
    except QuantityError as error:
        raise flagged(error) from None
    # the headers of the views name the command that wrote them
    object.__setattr__(primitive, "generator", f"python -m levbiquadlib cell {args.kind}")
    made = missing_folders(args.out, "-o")
    try:
        written = primitive.write(args.out)
    except OSError as error:
        for folder in reversed(made):
            try:
                folder.rmdir()
            except OSError:
                pass
        raise CommandError("-o", f"cannot write into {args.out} ({error.strerror or error})") from None
    return [written[suffix] for suffix in (".spice", ".gds", ".lef")]
