"""Tap guard rings, alone or around a primitive."""

from __future__ import annotations

from dataclasses import dataclass

import gdstk

from .. import tech
from ..geometry import Box, Drawing, Track, cut_array, label, rect, snap_down, snap_up, via_at
from ..units import QuantityError, length_um
from .base import Primitive, cell_name, net_name

TAPS = {"ptap": ("psdm", None, "GROUND"), "ntap": ("nsdm", "nwell", "POWER")}
CLEARANCE = 0.30          # from the enclosed bounding box to the inner edge of the tap
WIDTH = tech.TAP_WIDTH
EDGE = round((WIDTH - tech.LICON) / 2, 3)         # licon to the long edges of its strip
CORNER = tech.LICON_TAP_ENCL_ONE                   # licon to the end of a strip
# Met2 past a via at the ring's sides, so that one of each two adjacent edges has via.5a's 0.085.
SIDE_OVERHANG = snap_up(tech.MET2_ENCL_VIA_ONE - (WIDTH - tech.VIA) / 2)


def _box(value, argument: str) -> Box:
    if isinstance(value, Box):
        return value
    if not isinstance(value, (list, tuple)) or len(value) != 4:
        raise QuantityError(argument, f"{value!r} is not a box (x0, y0, x1, y1)")
    x0, y0, x1, y1 = (float(v) if isinstance(v, (int, float)) and not isinstance(v, bool) else None for v in value)
    if None in (x0, y0, x1, y1) or x1 <= x0 or y1 <= y0:
        raise QuantityError(argument, f"{value!r} is not a box with x0 < x1 and y0 < y1")
    return Box(snap_down(x0), snap_down(y0), snap_up(x1), snap_up(y1))


def _tap(value) -> str:
    if value not in TAPS:
        raise QuantityError("tap", f"unknown tap {value!r} (ptap or ntap)")
    return value


@dataclass(frozen=True)
class GuardRing(Primitive):
    """A closed tap ring around `box`, contacted all round up to a met1 ring.

    box is (x0, y0, x1, y1) in um, and clearance the space in um from the box
    to the tap's inner edge.

    A ptap ring sits in the substrate under psdm. An ntap ring sits under
    nsdm, with the n-well drawn over the ring and all it encloses. A met2
    bar over the bottom and the top side carries the net to a block.
    """

    tap: str
    net: str
    box: tuple[float, float, float, float]
    clearance: float = CLEARANCE
    name: str | None = None

    def __post_init__(self):
        set_ = object.__setattr__
        set_(self, "tap", _tap(self.tap))
        set_(self, "net", net_name(self.net, "net"))
        set_(self, "box", _box(self.box, "box"))
        set_(self, "clearance", snap_up(length_um(self.clearance, "clearance", lo=CLEARANCE)))
        set_(self, "name", cell_name(self.name or f"ring_{self.tap}_{self.net}"))

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.net,)

    def devices(self):
        return []

    @property
    def inner(self) -> Box:
        return self.box.grow(self.clearance)

    @property
    def outer(self) -> Box:
        return self.inner.grow(WIDTH)

    def sides(self) -> list[Box]:
        o = self.outer
        return [Box(o.x0, o.y0, o.x1, o.y0 + WIDTH), Box(o.x0, o.y1 - WIDTH, o.x1, o.y1),
                Box(o.x0, o.y0, o.x0 + WIDTH, o.y1), Box(o.x1 - WIDTH, o.y0, o.x1, o.y1)]

    def draw(self, drawing: Drawing) -> None:
        """Draw the ring into `drawing`, in the box's own coordinates, and add its tracks."""
        cell = drawing.cell
        implant, well, use = TAPS[self.tap]
        outer = self.outer
        sides = [Box(*(round(v, 3) for v in side)) for side in self.sides()]
        for side in sides:
            rect(cell, "tap", side)
            rect(cell, implant, side.grow(tech.SDM_ENCL_TAP))
            rect(cell, "li1", side)
            rect(cell, "met1", side)
        label(cell, "met1", self.net, sides[0])
        drawing.add_pin(self.net, "met1", sides[0])
        if well:
            rect(cell, well, outer.grow(tech.NWELL_ENCL_NTAP))

        # contacts: the long sides run into the corners, the short ones stop short of them
        gap = max(tech.LICON_SPACE, tech.MCON_SPACE)
        bottom, top, left, right = sides
        regions = [Box(s.x0 + CORNER, s.y0 + EDGE, s.x1 - CORNER, s.y1 - EDGE) for s in (bottom, top)]
        regions += [Box(s.x0 + EDGE, s.y0 + WIDTH + gap, s.x1 - EDGE, s.y1 - WIDTH - gap) for s in (left, right)]
        for region in regions:
            region = Box(*(round(v, 3) for v in region))
            cut_array(cell, "licon1", region, tech.LICON, tech.LICON_SPACE)
            cut_array(cell, "mcon", region, tech.MCON, tech.MCON_SPACE)

        # met2 bars over the bottom and top sides
        for side in (bottom, top):
            y = round((side.y0 + side.y1) / 2, 3)
            region = Box(side.x0 + CORNER, round(y - tech.VIA / 2, 3), side.x1 - CORNER, round(y + tech.VIA / 2, 3))
            cut_array(cell, "via", Box(*(round(v, 3) for v in region)), tech.VIA, tech.VIA_SPACE)
            track = Track(y, outer.x0, outer.x1, "met2", tech.TRACK_WIDTH)
            rect(cell, "met2", track.box)
            drawing.add_track(self.net, track)
        drawing.uses[self.net] = use

    def join(self, drawing: Drawing) -> None:
        """Carry every track of the ring's net out to the ring's sides, with a via on each side."""
        outer = self.outer
        joined = []
        for track in drawing.tracks.get(self.net, ()):
            if track.x0 <= outer.x0 or track.x1 >= outer.x1:
                joined.append(track)
                continue
            wide = Track(track.y, round(outer.x0 - SIDE_OVERHANG, 3), round(outer.x1 + SIDE_OVERHANG, 3),
                         track.layer, track.width)
            rect(drawing.cell, "met2", wide.box)
            via_at(drawing.cell, outer.x0 + WIDTH / 2, track.y)
            via_at(drawing.cell, outer.x1 - WIDTH / 2, track.y)
            joined.append(wide)
        pins = drawing.pins.get(self.net, [])
        old = {track.box for track in drawing.tracks.get(self.net, ())}
        drawing.pins[self.net] = [(layer, box) for layer, box in pins if box not in old]
        drawing.pins[self.net] += [(t.layer, t.box) for t in joined]
        drawing.tracks[self.net] = tuple(joined)

    def drawing(self) -> Drawing:
        drawing = Drawing(gdstk.Cell(self.name), self.ports)
        self.draw(drawing)
        drawing.label_ports()
        drawing.to_origin()
        return drawing


@dataclass(frozen=True)
class Guarded(Primitive):
    """A primitive inside a guard ring on its body net.

    inner is a MOS primitive (a row, pair or mirror) or a PolyResistor, tap
    is "ptap", "ntap" or None to follow the inner primitive, clearance is
    the space in um from the inner bounding box to the ring's tap (0.30 at
    least), and name is the cell name. The tap follows the device: a ptap
    ring around NMOS and around a poly resistor, whose body is the
    substrate, and an ntap ring in n-well around PMOS. When the body is
    also one of the primitive's nets (a source rail), that net's tracks are
    carried out to the ring.
    """

    inner: Primitive
    tap: str | None = None
    clearance: float = CLEARANCE
    name: str | None = None

    def __post_init__(self):
        from .res import PolyResistor

        set_ = object.__setattr__
        if isinstance(self.inner, PolyResistor):
            wanted, what = "ptap", "a poly resistor"
        elif isinstance(self.inner, Primitive) and hasattr(self.inner, "body") and hasattr(self.inner, "device"):
            polarity = tech.device(self.inner.device).polarity
            wanted, what = ("ptap" if polarity == "n" else "ntap"), self.inner.device
        else:
            raise QuantityError("inner", f"{self.inner!r} is not a MOS primitive or a poly resistor")
        set_(self, "tap", _tap(self.tap or wanted))
        if self.tap != wanted:
            raise QuantityError("tap", f"a {self.tap} ring does not suit {what}")
        set_(self, "clearance", snap_up(length_um(self.clearance, "clearance", lo=CLEARANCE)))
        set_(self, "name", cell_name(self.name or f"{self.inner.name}_{self.tap}"))

    @property
    def body(self) -> str:
        return self.inner.body

    @property
    def device(self) -> str:
        return self.inner.device

    @property
    def ports(self) -> tuple[str, ...]:
        return self.inner.ports

    def devices(self):
        return self.inner.devices()

    def ring(self, box: Box) -> GuardRing:
        return GuardRing(self.tap, self.body, box, self.clearance, name=f"{self.name}_ring")

    def drawing(self) -> Drawing:
        inner = self.inner.drawing()
        drawing = Drawing(gdstk.Cell(self.name), self.ports)
        drawing.merge(inner)
        ring = self.ring(inner.bbox)
        before = len(drawing.tracks.get(self.body, ()))
        ring.join(drawing)
        ring.draw(drawing)
        for track in drawing.tracks[self.body][before:]:
            drawing.add_pin(self.body, track.layer, track.box)
        if not before:
            label(drawing.cell, "met2", self.body, drawing.tracks[self.body][0].box)
        drawing.to_origin()
        return drawing
