"""Straight xhigh_po poly resistor strips in series, with a met2 track on each end."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import NamedTuple

import gdstk

from .. import tech
from ..geometry import Box, Drawing, Track, cut_array, fit, rect, snap, snap_up, via_at
from ..units import QuantityError, count, format_si, length_um, quantity
from .base import Primitive, cell_name, net_name, number, tag
from .ring import CLEARANCE

MODEL = "sky130_fd_pr__res_xhigh_po"
UNITS_MAX = 64

# Terms of the kit model at tt (continuous/models_resistors.spice)
SHEET = 2000.0                # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs
HEAD = 188.2                  # ohm um, one head with its contact
DL = 0.0592                   # um, drawn length less the effective one
DW = 0.056                    # um, drawn width less the effective one
CROWDING = 0.0672             # share of (0.69 um - w) lost to current crowding
HEAD_WIDTH = 1.41             # um, added to the width in the head term

# poly past the marker at each end
END = round(tech.RES_LICON_LENGTH + tech.RES_POLY_ENCL_LICON, 3)

# URPM is drawn 0.315 past the poly rather than rpm.3's 0.2, so that the psdm
# of a p-tap ring at its least clearance keeps psd.2 from ours.
MARGIN = snap_up(max(tech.URPM_ENCL_RES,
                     tech.PSDM_ENCL_RES + tech.SDM_SPACE - (CLEARANCE - tech.SDM_ENCL_TAP)))

# with the urpm entries of stack.CROSS, the margin keeps poly.9 and Magic's rule to N+ diffusion
assert MARGIN + tech.URPM_SPACE_POLY >= tech.RES_SPACE
assert MARGIN + tech.URPM_SPACE_NSDM + tech.SDM_ENCL_DIFF >= tech.RES_SPACE_NDIFF


class Strip(NamedTuple):
    """One straight strip of a resistor, from node a to node b."""

    a: str
    b: str
    body: str
    model: str
    l: float

    def line(self, index: int) -> str:
        return f"XR{index} {self.a} {self.b} {self.body} {self.model} l={number(self.l)}"


def _effective_width(w: float) -> float:
    return w - DW - CROWDING * max(0.69 - w, 0.0)


def strip_ohms(w: float, l: float) -> float:
    """Value of one strip at tt with no voltage across it."""
    width = _effective_width(w)
    return 2 * HEAD / (width + HEAD_WIDTH) + SHEET * (l - DL) / width


def strip_length(w: float, ohms: float) -> float:
    """Marker length of one strip of `ohms` at tt, on the grid."""
    width = _effective_width(w)
    body = ohms - 2 * HEAD / (width + HEAD_WIDTH)
    return snap(body * width / SHEET + DL)


def _width(value) -> float:
    w = length_um(value, "w")
    for allowed in tech.RES_WIDTHS:
        if abs(w - allowed) < 1e-6:
            return allowed
    raise QuantityError("w", f"{w} um is not a kit width (one of {', '.join(map(str, tech.RES_WIDTHS))})")


def _outline(w: float, l: float, units: int) -> tuple[float, float]:
    """Width and height of the URPM over `units` strips."""
    width = max(units * w + (units - 1) * tech.RES_SPACE + 2 * MARGIN, tech.URPM_WIDTH)
    return width, l + 2 * END + 2 * MARGIN


@dataclass(frozen=True)
class PolyResistor(Primitive):
    """`units` equal strips side by side, joined in series on met1 at alternating ends.

    r is in ohm (a number, or a string such as "10k") and w, the strip width,
    in um, one of the kit's xhigh_po widths.

    Strips are never bent, because a bend extracts longer than it is drawn.
    The strip length is worked out from the kit model, so the series value
    at tt is r. r0 is the bottom end of the first strip and r1 the free end
    of the last one, each on a met2 track across the cell.
    """

    r: float
    w: float = 0.35
    units: int | None = None
    r0: str = "A"
    r1: str = "B"
    body: str = "VSS"
    name: str | None = None

    def __post_init__(self):
        set_ = object.__setattr__
        r = quantity(self.r, "Ohm", "r", lo=0.0, lo_open=True)
        w = _width(self.w)
        least = strip_ohms(w, tech.RES_L_MIN)
        if r < least:
            raise QuantityError("r", f"{format_si(r, 'Ohm')} is under one strip of the least length "
                                     f"({format_si(least, 'Ohm')} at w = {w} um)")
        if self.units is None:
            units = self._square(r, w)
        else:
            units = count(self.units, "units", lo=1, hi=UNITS_MAX)
            if r / units < least:
                raise QuantityError("units", f"{units} strips of {format_si(r / units, 'Ohm')} are each under "
                                             f"the least length ({format_si(least, 'Ohm')})")
        set_(self, "r", r)
        set_(self, "w", w)
        set_(self, "units", units)
        for field in ("r0", "r1", "body"):
            net_name(getattr(self, field), field)
        if self.r0 == self.r1:
            raise QuantityError("r1", f"both ends are on {self.r1}")
        value = format_si(r).replace(".", "p")
        set_(self, "name", cell_name(self.name or f"res_xhigh_w{tag(w)}_{value}"))

    @staticmethod
    def _square(r: float, w: float) -> int:
        """The strip count whose outline is nearest to a square."""
        best = None
        for units in range(1, UNITS_MAX + 1):
            l = strip_length(w, r / units)
            if l < tech.RES_L_MIN:
                break
            width, height = _outline(w, l, units)
            key = abs(math.log(height / width))
            if best is None or key < best[0]:
                best = (key, units)
        return best[1]

    @property
    def model(self) -> str:
        return f"{MODEL}_{tag(self.w)}"

    @property
    def l(self) -> float:
        """Marker length of one strip, contact edge to contact edge, which is what Magic extracts."""
        return strip_length(self.w, self.r / self.units)

    @property
    def value(self) -> float:
        """Series value at tt as drawn."""
        return self.units * strip_ohms(self.w, self.l)

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((self.r0, self.r1, self.body)))

    def nodes(self) -> list[str]:
        inner = [f"{self.name}_{index}" for index in range(1, self.units)]
        return [self.r0, *inner, self.r1]

    def devices(self) -> list[Strip]:
        nodes = self.nodes()
        return [Strip(nodes[i], nodes[i + 1], self.body, self.model, self.l) for i in range(self.units)]

    # geometry

    @property
    def pitch(self) -> float:
        return round(self.w + tech.RES_SPACE, 3)

    @property
    def last_end(self) -> str:
        """The free end of the last strip, where r1 is taken off."""
        return "bottom" if self.units % 2 == 0 else "top"

    def drawing(self) -> Drawing:
        cell = gdstk.Cell(self.name)
        drawing = Drawing(cell, self.ports)
        w, l, units = self.w, self.l, self.units
        lefts = [round(index * self.pitch, 3) for index in range(units)]
        heads = {"bottom": (round(-END, 3), 0.0), "top": (l, round(l + END, 3))}
        slots = {"bottom": (-tech.RES_LICON_LENGTH, 0.0), "top": (l, round(l + tech.RES_LICON_LENGTH, 3))}

        across, offset = fit(round(w - 2 * tech.RES_POLY_ENCL_LICON, 3), tech.RES_LICON, tech.RES_LICON_SPACE)
        slot_pitch = tech.RES_LICON + tech.RES_LICON_SPACE

        # strips, markers and contacted heads
        contacted: dict[tuple[int, str], Box] = {}
        for index, x in enumerate(lefts):
            right = round(x + w, 3)
            rect(cell, "poly", Box(x, heads["bottom"][0], right, heads["top"][1]))
            rect(cell, "polyres", Box(x, 0.0, right, l))
            for end, (y0, y1) in heads.items():
                for k in range(across):
                    x0 = round(x + tech.RES_POLY_ENCL_LICON + offset + k * slot_pitch, 3)
                    rect(cell, "licon1", Box(x0, slots[end][0], round(x0 + tech.RES_LICON, 3), slots[end][1]))
                head = Box(x, y0, right, y1)
                rect(cell, "li1", head)
                cut_array(cell, "mcon", head.grow(-tech.MET1_ENCL_MCON_ONE), tech.MCON, tech.MCON_SPACE)
                contacted[(index, end)] = head

        # series joints, top after even strips and bottom after odd ones
        joined = set()
        for index in range(units - 1):
            end = "top" if index % 2 == 0 else "bottom"
            left, right = contacted[(index, end)], contacted[(index + 1, end)]
            rect(cell, "met1", Box(left.x0, left.y0, right.x1, left.y1))
            joined |= {(index, end), (index + 1, end)}
        for key, head in contacted.items():
            if key not in joined:
                rect(cell, "met1", head)

        # implants over the strips and heads
        poly = Box(lefts[0], heads["bottom"][0], round(lefts[-1] + w, 3), heads["top"][1])
        rect(cell, "npc", poly.grow(tech.NPC_ENCL_RES))
        rect(cell, "psdm", poly.grow(tech.PSDM_ENCL_RES))
        urpm = poly.grow(MARGIN)
        if urpm.width < tech.URPM_WIDTH:
            urpm = urpm.grow(snap_up((tech.URPM_WIDTH - urpm.width) / 2), 0.0)
        rect(cell, "urpm", urpm)

        # a met2 track for each end, across the URPM
        taps = [(self.r0, 0, "bottom"), (self.r1, units - 1, self.last_end)]
        for end in ("bottom", "top"):
            here = [tap for tap in taps if tap[2] == end]
            middle = (heads[end][0] + heads[end][1]) / 2
            for k, (net, index, _) in enumerate(here):
                y = snap(middle + (k - (len(here) - 1) / 2) * tech.TRACK_PITCH)
                track = Track(y, urpm.x0, urpm.x1, "met2", tech.TRACK_WIDTH)
                rect(cell, "met2", track.box)
                via_at(cell, lefts[index] + w / 2, y)
                drawing.add_track(net, track)

        drawing.label_ports()
        drawing.to_origin()
        return drawing
