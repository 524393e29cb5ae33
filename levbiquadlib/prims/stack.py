"""Cascode stacks and common-gate groups on MosRow, and rows placed side by side."""

from __future__ import annotations

from dataclasses import dataclass

import gdstk

from .. import tech
from ..geometry import Box, Drawing, Track, rect, snap, snap_up
from ..units import QuantityError, count
from .base import Primitive, cell_name, net_name, size_um, tag
from .mos import MosRow, interleave

# Same-layer spacing kept between rows and lines
SPACE = {
    "diff": tech.DIFF_SPACE,
    "tap": tech.DIFF_SPACE,
    "poly": tech.POLY_SPACE,
    "licon1": tech.LICON_SPACE,
    "li1": tech.LI_SPACE,
    "mcon": tech.MCON_SPACE,
    "met1": tech.MET1_SPACE,
    "via": tech.VIA_SPACE,
    "met2": tech.MET2_SPACE,
    "via2": tech.VIA2_SPACE,
    "met3": tech.MET3_SPACE,
    "npc": tech.NPC_SPACE,
    "nsdm": tech.SDM_SPACE,
    "psdm": tech.SDM_SPACE,
    "lvtn": tech.LVTN_SPACE,
    "hvtp": tech.LVTN_SPACE,
    "nwell": tech.NWELL_SPACE,
    "hvi": tech.HVI_SPACE,
    "lvid": tech.HVI_SPACE,
    "urpm": tech.URPM_SPACE,
}

# Spacing from a well or threshold layer to a diffusion that it does not cover
CROSS = {
    ("nwell", "tap"): tech.NWELL_SPACE_NDIFF,
    ("nwell", "diff"): tech.NWELL_SPACE_NDIFF,
    ("lvtn", "diff"): tech.LVTN_SPACE,
    ("hvtp", "diff"): tech.LVTN_SPACE,
    ("hvi", "diff"): tech.HVI_SPACE_DIFFTAP,
    ("hvi", "tap"): tech.HVI_SPACE_DIFFTAP,
    ("hvi", "nwell"): tech.HVI_SPACE_NWELL,
    ("urpm", "poly"): tech.URPM_SPACE_POLY,
    ("urpm", "nsdm"): tech.URPM_SPACE_NSDM,
}

# Implant, threshold and well layers are filled across a gap between two rows
# that both carry them, because a gap under their spacing rule is an error.
FILLED = ("nsdm", "psdm", "lvtn", "hvtp", "npc", "nwell")

_NAMES = {value: key for key, value in tech.LAYERS.items()}
_METALS = {tech.LAYERS[m][0] for m in ("li1", "met1", "met2", "met3", "met4")}


def extents(cell: gdstk.Cell) -> dict[str, Box]:
    """Bounding box of each drawn layer."""
    found: dict[str, Box] = {}
    for polygon in cell.polygons:
        name = _NAMES.get((polygon.layer, polygon.datatype))
        if name is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = Box(snap(x0), snap(y0), snap(x1), snap(y1))
        found[name] = found[name].union(box) if name in found else box
    return found


def _shifted(layers: dict[str, Box], dx: float, dy: float) -> dict[str, Box]:
    return {name: box.shift(dx, dy) for name, box in layers.items()}


def clearance(low: dict[str, Box], high: dict[str, Box], axis: str, skip=()) -> float | None:
    """Least shift of `high` along x or y that puts it clear of `low`, layer by layer.

    Only layers whose boxes face each other across the other axis count.
    None means that no layer faces another.
    """
    pairs = [(name, name, space) for name, space in SPACE.items() if name not in skip]
    for (cover, diffusion), space in CROSS.items():
        if cover not in high:
            pairs.append((cover, diffusion, space))
        if cover not in low:
            pairs.append((diffusion, cover, space))
    need = None
    for below, above, space in pairs:
        if below not in low or above not in high:
            continue
        a, b = low[below], high[above]
        if axis == "x":
            facing = a.y0 < b.y1 + space and b.y0 < a.y1 + space
            shift = a.x1 + space - b.x0
        else:
            facing = a.x0 < b.x1 + space and b.x0 < a.x1 + space
            shift = a.y1 + space - b.y0
        if facing:
            need = shift if need is None else max(need, shift)
    return need


def copy_shapes(target: gdstk.Cell, source: gdstk.Cell, dx: float, dy: float) -> None:
    """Copy the drawn shapes of `source`, leaving out its labels and pin shapes."""
    for polygon in source.polygons:
        if polygon.datatype == tech.PIN_PURPOSE and polygon.layer in _METALS:
            continue
        target.add(polygon.copy().translate(dx, dy))


def diffusion_bottom(drawing: Drawing) -> float:
    number, datatype = tech.LAYERS["diff"]
    bottoms = [p.bounding_box()[0][1] for p in drawing.cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    if not bottoms:
        raise ValueError(f"{drawing.name} has no diffusion to line up")
    return snap(min(bottoms))


@dataclass
class Piece:
    """Tracks of one net that are already joined in the layout."""

    net: str
    tracks: list[Track]


def lengthen(drawing: Drawing, least: float) -> None:
    """Carry every met2 track of a short row on to the right until it is `least` long."""
    for net, tracks in drawing.tracks.items():
        longer = []
        for track in tracks:
            if track.layer == "met2" and track.x1 - track.x0 < least:
                track = Track(track.y, track.x0, snap_up(track.x0 + least), track.layer, track.width)
                rect(drawing.cell, "met2", track.box)
            longer.append(track)
        drawing.tracks[net] = tuple(longer)


def beside(drawings: list[Drawing], name: str, ports, per_net: float = 0.0) -> tuple[Drawing, list[Piece]]:
    """Place rows left to right with their diffusions on y = 0, and join what can be joined on met2.

    Neighbours that carry one net on tracks at the same height get a met2
    bridge between them, which turns both tracks into one. With `per_net`,
    the tracks of a row with n nets are lengthened to n times that, which
    leaves room above a short row for a wire to each of its nets.
    """
    out = Drawing(gdstk.Cell(name), tuple(ports))
    pieces: list[Piece] = []
    placed: dict[str, Box] = {}
    last_layers: dict[str, Box] = {}
    last: dict[str, Piece] = {}
    for drawing in drawings:
        if per_net:
            lengthen(drawing, per_net * len(drawing.tracks))
        dy = -diffusion_bottom(drawing)
        layers = _shifted(extents(drawing.cell), 0, dy)
        if not placed:
            dx = -drawing.bbox.x0
        else:
            skip = [layer for layer in FILLED if layer in placed and layer in layers]
            need = clearance(placed, layers, "x", skip)
            dx = snap_up(need if need is not None else placed_box(placed).x1 - drawing.bbox.x0)
        dx, dy = snap(dx), snap(dy)
        copy_shapes(out.cell, drawing.cell, dx, dy)
        layers = _shifted(layers, dx, 0)

        # fill the gap of each filled layer that both neighbours carry
        for layer in FILLED:
            if layer in last_layers and layer in layers:
                left, right = last_layers[layer], layers[layer]
                y0, y1 = max(left.y0, right.y0), min(left.y1, right.y1)
                if right.x0 > left.x1 and y1 > y0:
                    rect(out.cell, layer, Box(left.x1, y0, right.x0, y1))

        # bridge equal tracks of one net
        current: dict[str, Piece] = {}
        for net, tracks in drawing.tracks.items():
            piece = Piece(net, [t.shift(dx, dy) for t in tracks])
            joined = last.get(net)
            if joined is not None:
                for index, track in enumerate(piece.tracks):
                    match = next((k for k, t in enumerate(joined.tracks)
                                  if t.layer == track.layer and abs(t.y - track.y) < 1e-6 and t.x1 < track.x0), None)
                    if match is None:
                        continue
                    left = joined.tracks[match]
                    rect(out.cell, track.layer, Box(left.x1, round(track.y - track.width / 2, 6),
                                                    track.x0, round(track.y + track.width / 2, 6)))
                    joined.tracks[match] = Track(track.y, left.x0, track.x1, track.layer, track.width)
                    piece.tracks[index] = None
                    rest = [t for t in piece.tracks if t is not None]
                    joined.tracks += rest
                    piece = joined
                    break
            if piece is not joined:
                pieces.append(piece)
            current[net] = piece
        last = current
        last_layers = layers
        for layer, box in layers.items():
            placed[layer] = placed[layer].union(box) if layer in placed else box
        for net, use in drawing.uses.items():
            out.uses.setdefault(net, use)

    for piece in pieces:
        for track in piece.tracks:
            out.add_track(piece.net, track)
    return out, pieces


def placed_box(layers: dict[str, Box]) -> Box:
    boxes = list(layers.values())
    box = boxes[0]
    for other in boxes[1:]:
        box = box.union(other)
    return box


# stacks

@dataclass(frozen=True)
class Stack:
    """A main device and its cascode in series: main gate, the middle node, the output, and units."""

    gate: str
    mid: str
    out: str
    units: int


def _stack(value, index: int) -> Stack:
    if isinstance(value, Stack):
        fields = (value.gate, value.mid, value.out, value.units)
    elif isinstance(value, (list, tuple)) and len(value) == 4:
        fields = tuple(value)
    else:
        raise QuantityError("stacks", f"entry {index} is not (gate, mid, out, units): {value!r}")
    gate, mid, out = (net_name(v, "stacks") for v in fields[:3])
    return Stack(gate, mid, out, count(fields[3], "stacks", lo=1, hi=64))


@dataclass(frozen=True)
class StackRow(Primitive):
    """Several cascoded stacks in one diffusion, their units interleaved about the middle.

    A unit is source | gate | mid | cascode | out | cascode | mid | gate |
    source, and neighbours share the source. A cascode wider than the main
    device is drawn as w_cascode / w fingers in parallel, so it must be a
    whole multiple of w. A dummy tied to the source closes each end.
    """

    device: str
    w: float
    l: float
    stacks: tuple[Stack, ...]
    cascode: str = "VC"
    source: str = "VSS"
    body: str = "VSS"
    w_cascode: float | None = None
    dummies: bool = True
    name: str | None = None

    def __post_init__(self):
        set_ = object.__setattr__
        kind = tech.device(self.device)
        set_(self, "device", kind.name)
        w = size_um(self.w, "w", kind.w_min, kind.w_max)
        set_(self, "w", w)
        set_(self, "l", size_um(self.l, "l", kind.l_min, kind.l_max))
        w_cascode = w if self.w_cascode is None else size_um(self.w_cascode, "w_cascode", kind.w_min, kind.w_max)
        if abs(w_cascode / w - round(w_cascode / w)) > 1e-6 or round(w_cascode / w) < 1:
            raise QuantityError("w_cascode", f"{w_cascode} um is not a whole multiple of w = {w} um")
        set_(self, "w_cascode", w_cascode)
        if isinstance(self.stacks, (str, Stack)) or not isinstance(self.stacks, (list, tuple)) or not self.stacks:
            raise QuantityError("stacks", f"a list of stacks is needed, not {self.stacks!r}")
        stacks = tuple(_stack(s, i) for i, s in enumerate(self.stacks))
        set_(self, "stacks", stacks)
        cascode = net_name(self.cascode, "cascode")
        source = net_name(self.source, "source")
        net_name(self.body, "body")
        if not isinstance(self.dummies, bool):
            raise QuantityError("dummies", f"{self.dummies!r} is not true or false")
        if cascode == source:
            raise QuantityError("cascode", "the cascode gate and the source must be different nets")
        mids = [s.mid for s in stacks]
        others = {source, cascode} | {s.gate for s in stacks} | {s.out for s in stacks}
        if len(set(mids)) != len(mids) or others & set(mids):
            raise QuantityError("stacks", "every stack needs a middle node of its own")
        if {source, cascode} & ({s.gate for s in stacks} | {s.out for s in stacks}):
            raise QuantityError("stacks", "a gate or an output is the source or the cascode gate")
        row = self.row
        set_(self, "name", cell_name(self.name or f"stack_{row.device}_w{tag(w)}_l{tag(row.l)}_u{self.total}"))

    @property
    def total(self) -> int:
        return sum(s.units for s in self.stacks)

    @property
    def order(self) -> list[int]:
        return interleave([s.units for s in self.stacks])

    @property
    def row(self) -> MosRow:
        parallel = round(self.w_cascode / self.w)
        diffusions, gates = [self.source], []
        if self.dummies:
            diffusions.append(self.source)
            gates.append(self.source)
        for index in self.order:
            stack = self.stacks[index]
            gates += [stack.gate] + [self.cascode, self.cascode] * parallel + [stack.gate]
            diffusions += [stack.mid] + [stack.out, stack.mid] * parallel + [self.source]
        if self.dummies:
            gates.append(self.source)
            diffusions.append(self.source)
        return MosRow(self.device, self.w, self.l, diffusions, gates, self.body, name=self.name or "stack")

    @property
    def ports(self) -> tuple[str, ...]:
        return self.row.ports

    def devices(self):
        return self.row.devices()

    def drawing(self) -> Drawing:
        return self.row.drawing()


# common-gate groups

@dataclass(frozen=True)
class Branch:
    """One device of a common-gate group: its source, its drain and its finger count."""

    source: str
    drain: str
    fingers: int


def _branch(value, index: int) -> Branch:
    if isinstance(value, Branch):
        fields = (value.source, value.drain, value.fingers)
    elif isinstance(value, (list, tuple)) and len(value) == 3:
        fields = tuple(value)
    else:
        raise QuantityError("branches", f"entry {index} is not (source, drain, fingers): {value!r}")
    source, drain = (net_name(v, "branches") for v in fields[:2])
    return Branch(source, drain, count(fields[2], "branches", lo=1, hi=64))


@dataclass(frozen=True)
class CommonGate(Primitive):
    """Devices that share their gate, each on a diffusion of its own, side by side.

    The gate tracks of all devices lie at one height and are bridged into
    one, and so are the tracks of a source or drain net that two neighbours
    share. Fingers alternate source and drain, so an even count puts the
    source at both ends. Nets shared by branches that are not neighbours are
    left to the block to join.
    """

    device: str
    w: float
    l: float
    gate: str
    branches: tuple[Branch, ...]
    body: str = "B"
    name: str | None = None

    def __post_init__(self):
        set_ = object.__setattr__
        kind = tech.device(self.device)
        set_(self, "device", kind.name)
        set_(self, "w", size_um(self.w, "w", kind.w_min, kind.w_max))
        set_(self, "l", size_um(self.l, "l", kind.l_min, kind.l_max))
        gate = net_name(self.gate, "gate")
        net_name(self.body, "body")
        if isinstance(self.branches, (str, Branch)) or not isinstance(self.branches, (list, tuple)) or not self.branches:
            raise QuantityError("branches", f"a list of branches is needed, not {self.branches!r}")
        branches = tuple(_branch(b, i) for i, b in enumerate(self.branches))
        for branch in branches:
            if branch.source in (gate, branch.drain):
                raise QuantityError("branches", f"the source {branch.source} is the gate or the drain")
        set_(self, "branches", branches)
        fingers = sum(b.fingers for b in branches)
        set_(self, "name", cell_name(self.name or f"cg_{kind.name}_w{tag(self.w)}_l{tag(self.l)}_f{fingers}"))

    def rows(self) -> list[MosRow]:
        rows = []
        for index, branch in enumerate(self.branches):
            diffusions = [branch.source if k % 2 == 0 else branch.drain for k in range(branch.fingers + 1)]
            rows.append(MosRow(self.device, self.w, self.l, diffusions, [self.gate] * branch.fingers, self.body,
                               name=f"{self.name}_{index}"))
        return rows

    @property
    def ports(self) -> tuple[str, ...]:
        nets = [self.gate]
        for branch in self.branches:
            nets += [branch.source, branch.drain]
        return tuple(dict.fromkeys(nets + [self.body]))

    def devices(self):
        return [device for row in self.rows() for device in row.devices()]

    def parts(self) -> list[Drawing]:
        return [row.drawing() for row in self.rows()]

    def drawing(self) -> Drawing:
        drawing, pieces = beside(self.parts(), self.name, self.ports)
        nets = [piece.net for piece in pieces]
        split = sorted({net for net in nets if nets.count(net) > 1})
        if split:
            raise ValueError(f"{self.name}: nets {', '.join(split)} are left in pieces; place it in a Block")
        drawing.to_origin()
        return drawing
