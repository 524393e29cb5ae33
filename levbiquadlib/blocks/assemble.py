"""Blocks of primitives in guarded regions, wired on met3 and met4."""

from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from .. import tech
from ..geometry import Box, Drawing, Track, label, rect, snap, snap_up, via2_at
from ..prims.base import Primitive, cell_name, net_name
from ..prims.res import PolyResistor, Strip
from ..prims.ring import TAPS, GuardRing
from ..prims.stack import Piece, beside, clearance, copy_shapes, extents, lengthen
from ..units import QuantityError

KINDS = {"psub": ("ptap", "n"), "nwell": ("ntap", "p")}

# met3, via3 and met4 rules
VIA3 = 0.20                   # via3.1
MET3_ENCL_VIA3_ONE = 0.09     # via3.5
MET4_SPACE = 0.30             # met4.2
MET4_ENCL_VIA3 = 0.065        # met4.3

# Spines and jogs are drawn 0.33 wide, the least that encloses a 0.2 via by
# 0.065 on both sides. Spines prefer places on a 0.64 grid and otherwise sit
# 0.63 from a neighbour, which keeps met3.2 exactly. Jogs keep a 0.64 pitch.
SPINE = round(tech.VIA2 + 2 * tech.MET3_ENCL_VIA2, 3)
PITCH = 0.64
HALF = round(SPINE / 2, 3)
VIA2_END = round(tech.VIA2 / 2 + tech.MET3_ENCL_VIA2, 3)       # met3 past the last via2
VIA3_END = round(VIA3 / 2 + MET3_ENCL_VIA3_ONE, 3)               # met3 past the last via3
LANDING = round(tech.VIA2 / 2 + tech.MET2_ENCL_VIA2_ONE, 3)       # via2 centre from a track end
SPINE_MIN = snap_up(tech.MET3_AREA / SPINE)
PIN_DEPTH = 0.50


def _net_list(value, argument: str) -> tuple[str, ...]:
    if isinstance(value, str) or not isinstance(value, (list, tuple)) or not value:
        raise QuantityError(argument, f"a list of net names is needed, not {value!r}")
    nets = tuple(net_name(v, argument) for v in value)
    if len(set(nets)) != len(nets):
        raise QuantityError(argument, f"a net is named twice in {list(nets)}")
    return nets


@dataclass(frozen=True)
class Region:
    """Lines of rows, bottom line first, in one guard ring on `ring_net`.

    A psub region holds NMOS rows in a p-tap ring; an nwell region holds PMOS
    rows in one n-well with an n-tap ring. A psub region may also hold lines
    of poly resistors, a line being all resistors or all rows. Every row's
    and every resistor's body is the ring net.
    """

    kind: str
    ring_net: str
    lines: tuple[tuple[Primitive, ...], ...]

    def __post_init__(self):
        set_ = object.__setattr__
        if self.kind not in KINDS:
            raise QuantityError("kind", f"unknown region kind {self.kind!r} (one of {', '.join(KINDS)})")
        set_(self, "ring_net", net_name(self.ring_net, "ring_net"))
        if isinstance(self.lines, str) or not isinstance(self.lines, (list, tuple)) or not self.lines:
            raise QuantityError("lines", f"a list of lines is needed, not {self.lines!r}")
        lines = []
        polarity = KINDS[self.kind][1]
        for number, line in enumerate(self.lines, 1):
            if isinstance(line, Primitive) or not isinstance(line, (list, tuple)):
                raise QuantityError("lines", f"line {number} is not a list of rows: {line!r}")
            if not line:
                raise QuantityError("lines", f"line {number} is empty")
            resistors = [row for row in line if isinstance(row, PolyResistor)]
            if resistors and len(resistors) < len(line):
                raise QuantityError("lines", f"line {number} mixes resistors with rows of devices")
            for row in resistors:
                if self.kind != "psub":
                    raise QuantityError("lines", f"{row.name} is a resistor, which belongs in a psub region")
                if row.body != self.ring_net:
                    raise QuantityError("lines", f"{row.name} has its body on {row.body}, the ring is on {self.ring_net}")
            if resistors:
                lines.append(tuple(line))
                continue
            for row in line:
                if not isinstance(row, Primitive) or not hasattr(row, "device") or not hasattr(row, "body"):
                    raise QuantityError("lines", f"line {number} holds {row!r}, which is not a row of devices")
                if tech.device(row.device).polarity != polarity:
                    raise QuantityError("lines", f"{row.name} ({row.device}) does not belong in a {self.kind} region")
                if row.body != self.ring_net:
                    raise QuantityError("lines", f"{row.name} has its body on {row.body}, the ring is on {self.ring_net}")
            lines.append(tuple(line))
        set_(self, "lines", tuple(lines))

    @property
    def tap(self) -> str:
        return KINDS[self.kind][0]

    @property
    def rows(self) -> list[Primitive]:
        return [row for line in self.lines for row in line]


@dataclass
class Spine:
    """A vertical met3 wire of one net: via2 down to tracks, via3 up to a jog."""

    net: str
    window: tuple[float, float]
    taps: list[float]
    joins: list[float] = field(default_factory=list)
    edge: float | None = None
    x: float | None = None

    @property
    def span(self) -> tuple[float, float]:
        ends = [y - VIA2_END for y in self.taps] + [y - VIA3_END for y in self.joins]
        tops = [y + VIA2_END for y in self.taps] + [y + VIA3_END for y in self.joins]
        low, high = min(ends), max(tops)
        if high - low < SPINE_MIN:
            middle = (low + high) / 2
            low, high = middle - SPINE_MIN / 2, middle + SPINE_MIN / 2
        if self.edge is not None:
            low, high = min(low, self.edge), max(high, self.edge)
            # a short spine centred on a tap near its edge is slid back inside the block
            if self.edge == 0 and low < 0:
                low, high = 0.0, high - low
            elif self.edge > 0 and high > self.edge:
                low, high = low - (high - self.edge), self.edge
        low, high = snap(low), snap(high)
        # rounding both ends to the grid can take a short spine under met3.6's area
        if high - low < SPINE_MIN - 1e-9:
            if self.edge is not None and self.edge > 0 and high >= self.edge:
                low = snap(high - SPINE_MIN)
            else:
                high = snap(low + SPINE_MIN)
        return low, high


@dataclass
class Jog:
    """A horizontal met4 wire that joins the spines of one net."""

    net: str
    y: float
    reach: tuple[float, float]
    spines: list[Spine]


@dataclass(frozen=True)
class Block:
    """Primitives placed in lines, lines in guarded regions, and every net wired once.

    Rows of a line stand side by side on one diffusion baseline, lines and
    regions are stacked upwards. Tracks of one net are joined by met3 spines
    with via2, and spines of one net that no single x can reach are joined by
    a met4 jog. Every port is carried on met3 to the nearer of the top and
    bottom edges and labelled there.
    """

    name: str
    ports: tuple[str, ...]
    regions: tuple[Region, ...]

    def __post_init__(self):
        set_ = object.__setattr__
        set_(self, "name", cell_name(self.name))
        set_(self, "ports", _net_list(self.ports, "ports"))
        if isinstance(self.regions, (str, Region)) or not isinstance(self.regions, (list, tuple)) or not self.regions:
            raise QuantityError("regions", f"a list of regions is needed, not {self.regions!r}")
        for region in self.regions:
            if not isinstance(region, Region):
                raise QuantityError("regions", f"{region!r} is not a Region")
        set_(self, "regions", tuple(self.regions))
        used = {region.ring_net for region in self.regions}
        for region in self.regions:
            for row in region.rows:
                used |= set(row.ports)
        unused = [port for port in self.ports if port not in used]
        if unused:
            raise QuantityError("ports", f"{', '.join(unused)} is used by no row")

        # inner nodes of a resistor are named after its cell
        names = [row.name for row in self.rows if isinstance(row, PolyResistor)]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise QuantityError("regions", f"two resistors are named {', '.join(twice)}; give each a name of its own")

    # netlist and views as for a primitive
    layout = Primitive.layout
    generator = "python -m levbiquadlib views"
    lef = Primitive.lef
    write = Primitive.write

    @property
    def rows(self) -> list[Primitive]:
        return [row for region in self.regions for row in region.rows]

    def devices(self):
        return [device for row in self.rows for device in row.devices()]

    def spice(self) -> str:
        devices = self.devices()
        fingers = [device for device in devices if not isinstance(device, Strip)]
        strips = [device for device in devices if isinstance(device, Strip)]
        lines = [f"* {self.name}: generated by python -m levbiquadlib views; do not edit",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for index, (drain, gate, source, body, model, w, l) in enumerate(fingers):
            lines.append(f"XM{index} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}")
        lines += [strip.line(index) for index, strip in enumerate(strips)]
        lines += [".ends", ""]
        return "\n".join(lines)

    # placement

    def _region(self, region: Region, index: int) -> tuple[gdstk.Cell, list[Piece]]:
        cell = gdstk.Cell(f"{self.name}_region{index}")
        pieces: list[Piece] = []
        skip = ("nwell",) if region.kind == "nwell" else ()
        below: dict[str, Box] | None = None
        placed: list[dict[str, Box]] = []
        for number, line in enumerate(region.lines):
            parts = [part for row in line for part in (row.parts() if hasattr(row, "parts") else [row.drawing()])]
            if isinstance(line[0], PolyResistor):
                drawing, line_pieces = in_line(parts, f"{self.name}_line{index}_{number}", self.ports)
            else:
                drawing, line_pieces = beside(parts, f"{self.name}_line{index}_{number}", self.ports, PITCH)
            layers = extents(drawing.cell)
            box = drawing.bbox
            dx = -box.x0
            if below is None:
                dy = -box.y0
            else:
                # Each earlier line is checked on its own as well, because the union of
                # all of them carries urpm over rows that have none.
                shifted = {k: v.shift(dx, 0) for k, v in layers.items()}
                needs = [clearance(earlier, shifted, "y", skip) for earlier in (below, *placed)]
                needs = [need for need in needs if need is not None]
                dy = max(needs) if needs else box_top(below) - box.y0
            dx, dy = snap(dx), snap_up(dy)
            copy_shapes(cell, drawing.cell, dx, dy)
            pieces += [Piece(p.net, [t.shift(dx, dy) for t in p.tracks]) for p in line_pieces]
            placed.append({k: v.shift(dx, dy) for k, v in layers.items()})
            below = extents(cell)

        (x0, y0), (x1, y1) = cell.bounding_box()
        ring = GuardRing(region.tap, region.ring_net, (snap(x0), snap(y0), snap(x1), snap(y1)),
                         name=f"{self.name}_ring{index}")
        scratch = Drawing(gdstk.Cell(ring.name), ring.ports)
        ring.draw(scratch)
        copy_shapes(cell, scratch.cell, 0, 0)
        pieces.append(Piece(region.ring_net, list(scratch.tracks[region.ring_net])))
        return cell, pieces

    def _build(self) -> tuple[Drawing, list[Spine], list[Jog]]:
        drawing = Drawing(gdstk.Cell(self.name), self.ports)
        pieces: list[Piece] = []
        below: dict[str, Box] | None = None
        for index, region in enumerate(self.regions):
            cell, region_pieces = self._region(region, index)
            layers = extents(cell)
            (x0, y0), _ = cell.bounding_box()
            dx = -snap(x0)
            if below is None:
                dy = -snap(y0)
            else:
                dy = clearance(below, {k: v.shift(dx, 0) for k, v in layers.items()}, "y")
                dy = box_top(below) - snap(y0) if dy is None else dy
            dx, dy = snap(dx), snap_up(dy)
            copy_shapes(drawing.cell, cell, dx, dy)
            pieces += [Piece(p.net, [t.shift(dx, dy) for t in p.tracks]) for p in region_pieces]
            drawing.uses.setdefault(region.ring_net, TAPS[region.tap][2])
            below = extents(drawing.cell)

        # wire from the origin, so that the bottom edge is y = 0
        box = drawing.bbox
        drawing.translate(-box.x0, -box.y0)
        pieces = [Piece(p.net, [t.shift(-box.x0, -box.y0) for t in p.tracks]) for p in pieces]
        spines, jogs = plan(pieces, self.ports, drawing.bbox)
        draw(drawing, spines, jogs)
        for piece in pieces:
            for track in piece.tracks:
                drawing.add_track(piece.net, track)
        return drawing, spines, jogs

    def drawing(self) -> Drawing:
        return self._build()[0]

    def wiring(self) -> tuple[list[Spine], list[Jog]]:
        """The spines and jogs that drawing() lays."""
        _, spines, jogs = self._build()
        return spines, jogs


def box_top(layers: dict[str, Box]) -> float:
    return max(box.y1 for box in layers.values())


def in_line(drawings: list[Drawing], name: str, ports) -> tuple[Drawing, list[Piece]]:
    """Place resistors left to right on one bottom edge; their tracks are left to the spines.

    Tracks are lengthened to two spine pitches a net, because one strip is
    only 1.27 um wide and would leave no room beside its own spines for a
    spine passing through.
    """
    out = Drawing(gdstk.Cell(name), tuple(ports))
    pieces: list[Piece] = []
    placed: dict[str, Box] = {}
    for drawing in drawings:
        lengthen(drawing, 2 * PITCH * len(drawing.tracks))
        box = drawing.bbox
        layers = {k: v.shift(0, -box.y0) for k, v in extents(drawing.cell).items()}
        if not placed:
            dx = -box.x0
        else:
            need = clearance(placed, layers, "x")
            dx = box_right(placed) - box.x0 if need is None else need
        dx, dy = snap_up(dx), snap(-box.y0)
        copy_shapes(out.cell, drawing.cell, dx, dy)
        pieces += [Piece(net, [t.shift(dx, dy) for t in tracks]) for net, tracks in drawing.tracks.items()]
        for layer, shape in layers.items():
            shape = shape.shift(dx, 0)
            placed[layer] = placed[layer].union(shape) if layer in placed else shape
    for piece in pieces:
        for track in piece.tracks:
            out.add_track(piece.net, track)
    return out, pieces


def box_right(layers: dict[str, Box]) -> float:
    return max(box.x1 for box in layers.values())


# wiring

def _window(track: Track) -> tuple[float, float]:
    return snap_up(track.x0 + LANDING), snap(track.x1 - LANDING - 0.0025)


def _choose(pieces: list[Piece], edge: float | None) -> list[tuple[Track, tuple[float, float]]]:
    """One track of each piece for a spine to land on, with the x window of its via2."""
    chosen = []
    for piece in pieces:
        others = [t.y for p in pieces if p is not piece for t in p.tracks]
        if others:
            target = sum(others) / len(others)
        elif edge is not None:
            target = edge
        else:
            target = piece.tracks[0].y
        track = min(piece.tracks, key=lambda t: (-round(t.x1 - t.x0, 3), abs(t.y - target)))
        window = _window(track)
        if window[1] < window[0]:
            raise ValueError(f"the {piece.net} track at y = {track.y} is too short for a via2")
        chosen.append((track, window))
    return chosen


def _clusters(pieces: list[Piece], chosen) -> list[list[Spine]]:
    """Spines at as few x positions as reach every piece, in groups that are already joined.

    A piece that spans the whole window of a spine it does not belong to (a
    ring or a long bridged track) is tapped by that spine as well, which
    joins the two spines through it and saves a jog.
    """
    spines: list[Spine] = []
    members: list[set[int]] = []
    for index, (track, window) in sorted(enumerate(chosen), key=lambda c: (c[1][1][1], c[1][1][0])):
        if spines and window[0] <= spines[-1].window[1]:
            spine = spines[-1]
            spine.window = (max(spine.window[0], window[0]), spine.window[1])
            if track.y not in spine.taps:
                spine.taps.append(track.y)
            members[-1].add(index)
        else:
            spines.append(Spine("", window, [track.y]))
            members.append({index})

    if len(spines) > 1:
        for spine, member in zip(spines, members):
            middle = sum(spine.taps) / len(spine.taps)
            for index, piece in enumerate(pieces):
                if index in member:
                    continue
                reaching = [t for t in piece.tracks
                            if _window(t)[0] <= spine.window[0] and spine.window[1] <= _window(t)[1]]
                if reaching:
                    track = min(reaching, key=lambda t: abs(t.y - middle))
                    if track.y not in spine.taps:
                        spine.taps.append(track.y)
                    member.add(index)

    groups: list[tuple[set[int], list[Spine]]] = []
    for spine, member in zip(spines, members):
        joined = [g for g in groups if g[0] & member]
        merged = (set(member), [spine])
        for group in joined:
            merged[0].update(group[0])
            merged[1][:0] = group[1]
            groups.remove(group)
        groups.append(merged)
    return [group[1] for group in groups]


def _jog_height(spines: list[Spine], height: float, jogs: list[Jog]) -> tuple[float, tuple[float, float]]:
    reach = (round(min(s.window[0] for s in spines) - HALF, 3), round(max(s.window[1] for s in spines) + HALF, 3))
    taps = [y for s in spines for y in s.taps]
    middle = sum(taps) / len(taps)
    best = None
    y = PITCH / 2
    while y <= height - PITCH / 2 + 1e-9:
        free = all(abs(j.y - y) >= SPINE + MET4_SPACE - 1e-9
                   or reach[0] >= j.reach[1] + MET4_SPACE or j.reach[0] >= reach[1] + MET4_SPACE for j in jogs)
        if free:
            cost = sum(max(0.0, min(s.taps) - y, y - max(s.taps)) for s in spines)
            key = (round(cost, 6), abs(y - middle))
            if best is None or key < best[0]:
                best = (key, snap(y))
        y = round(y + PITCH, 6)
    if best is None:
        raise ValueError(f"no free met4 height for net {spines[0].net}")
    return best[1], reach


def _place(spine: Spine, placed: list[Spine], preferred: float) -> float:
    low, high = spine.window
    candidates = {low, high, snap((low + high) / 2), snap(min(max(preferred, low), high))}
    pitch = SPINE + tech.MET3_SPACE
    candidates |= {x for other in placed for x in (round(other.x - pitch, 3), round(other.x + pitch, 3))
                   if low <= x <= high}
    k = int((low - PITCH / 2) // PITCH)
    while True:
        x = round(PITCH / 2 + k * PITCH, 6)
        if x > high:
            break
        if x >= low:
            candidates.add(snap(x))
        k += 1
    y0, y1 = spine.span
    for x in sorted(candidates, key=lambda c: (abs(c - preferred), c)):
        clear = True
        for other in placed:
            if abs(other.x - x) >= SPINE + tech.MET3_SPACE - 1e-9:
                continue
            o0, o1 = other.span
            if o1 + tech.MET3_SPACE > y0 and y1 + tech.MET3_SPACE > o0:
                clear = False
                break
        if clear:
            return x
    raise ValueError(f"no free place for a met3 spine of net {spine.net} between x = {low} and {high}")


def plan(pieces: list[Piece], ports, box: Box) -> tuple[list[Spine], list[Jog]]:
    """Spines and jogs that join the pieces of every net and bring every port to an edge."""
    height = box.y1
    by_net: dict[str, list[Piece]] = {}
    for piece in pieces:
        by_net.setdefault(piece.net, []).append(piece)

    spines: list[Spine] = []
    jogs: list[Jog] = []
    for net in sorted(by_net, key=lambda n: (n not in ports, n)):
        net_pieces = by_net[net]
        if len(net_pieces) < 2 and net not in ports:
            continue
        heights = [t.y for p in net_pieces for t in p.tracks]
        edge = None
        if net in ports:
            edge = height if height - max(heights) <= min(heights) else 0.0
        groups = _clusters(net_pieces, _choose(net_pieces, edge))
        group = [spine for members in groups for spine in members]
        for spine in group:
            spine.net = net
        if edge is not None:
            outer = max(group, key=lambda s: max(s.taps)) if edge > 0 else min(group, key=lambda s: min(s.taps))
            outer.edge = edge
        if len(groups) > 1:
            ends = [members[0] for members in groups]
            y, reach = _jog_height(ends, height, jogs)
            for spine in ends:
                spine.joins.append(y)
            jogs.append(Jog(net, y, reach, ends))
        spines += group

    # the narrowest windows choose first
    placed: list[Spine] = []
    for spine in sorted(spines, key=lambda s: (s.window[1] - s.window[0], -(s.span[1] - s.span[0]), s.net)):
        partners = [s for s in spines if s.net == spine.net and s is not spine]
        if partners:
            target = sum((s.window[0] + s.window[1]) / 2 for s in partners) / len(partners)
        else:
            target = (spine.window[0] + spine.window[1]) / 2
        spine.x = _place(spine, placed, target)
        placed.append(spine)
    return spines, jogs


def draw(drawing: Drawing, spines: list[Spine], jogs: list[Jog]) -> None:
    cell = drawing.cell
    for spine in spines:
        x = spine.x
        low, high = spine.span
        if spine.edge is not None:
            top = spine.edge > 0
            stub = (Box(round(x - HALF, 3), round(high - PIN_DEPTH, 3), round(x + HALF, 3), high) if top
                    else Box(round(x - HALF, 3), low, round(x + HALF, 3), round(low + PIN_DEPTH, 3)))
            rect(cell, "met3", stub)
            label(cell, "met3", spine.net, stub)
            drawing.add_pin(spine.net, "met3", stub)
            body = (low, stub.y0) if top else (stub.y1, high)
            if body[1] > body[0]:
                rect(cell, "met3", Box(round(x - HALF, 3), body[0], round(x + HALF, 3), body[1]))
        else:
            rect(cell, "met3", Box(round(x - HALF, 3), low, round(x + HALF, 3), high))
        for y in spine.taps:
            via2_at(cell, x, y)
        for y in spine.joins:
            rect(cell, "via3", Box.around(snap(x), snap(y), VIA3))

    for jog in jogs:
        xs = [s.x for s in jog.spines]
        half = round(VIA3 / 2 + MET4_ENCL_VIA3, 3)
        rect(cell, "met4", Box(round(min(xs) - half, 3), round(jog.y - half, 3),
                               round(max(xs) + half, 3), round(jog.y + half, 3)))
