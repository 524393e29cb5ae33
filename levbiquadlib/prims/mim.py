"""Equal square sky130_fd_pr__cap_mim_m3_1 units in a grid on one met3 bottom plate."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import NamedTuple

import gdstk

from .. import tech
from ..geometry import Box, Drawing, Track, cut_array, rect, snap, snap_down, snap_up, via2_at
from ..units import QuantityError, format_si, quantity
from .base import Primitive, cell_name, net_name, number

MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNITS_MAX = 400
UNIT_DEFAULT = 250e-15        # F, about 11 um a side

# Terms of the kit model at tt (continuous/models_capacitors.spice with
# parameters_cap_nom.spice). The model has no perimeter term; sw_cap_mim_dw
# widens w and l instead. The 0.19 fF/um perimeter term of the libs.ref model
# and of Magic's generator is not in the library that our benches load.
AREA = 2e-15                  # F/um^2, sw_cap_mim_ca
DW = 0.15                     # um, sw_cap_mim_dw

# met4 strap between neighbouring top plates, and the spine down to the top track
STRAP = 1.0

# the met4 top plate sits inside capm, so that via3 meets capm.4 and met4.3 at once
MET4_INSET = round(tech.CAPM_ENCL_VIA3 - tech.MET4_ENCL_VIA3, 3)

# met3 past a row of via2 or via3 on a track
VIA2_REACH = round(tech.VIA2 / 2 + tech.MET3_ENCL_VIA2, 3)
VIA3_REACH = round(tech.VIA3 / 2 + tech.MET3_ENCL_VIA3, 3)
ISLAND_HALF = max(VIA2_REACH, VIA3_REACH)

# Via2 and via3 on the landing sit side by side rather than stacked, which
# keeps Magic's grown via2 and via3 outlines on the met3 plane apart.
CUT_GAP = 0.40
VIA3_PITCH = round(tech.VIA3 + tech.VIA3_SPACE, 3)
VIA2_PITCH = round(tech.VIA2 + tech.VIA2_SPACE, 3)

# A strap between two wide top plates must either be short enough for both
# met4.5a halos to meet or long enough for them to keep 0.4 apart. The units
# are spaced for the second, so they sit 1.05 apart rather than capm.2a's 0.84.
SPACE = max(tech.CAPM_SPACE, round(3 * tech.MET4_WIDE_SPACE - 2 * MET4_INSET, 3))

assert STRAP >= 2 * tech.MET4_ENCL_VIA3 + VIA3_PITCH + tech.VIA3
assert STRAP <= tech.MIM_SIDE_MIN - 2 * MET4_INSET
assert 2 * ISLAND_HALF >= tech.MET3_WIDTH


class Unit(NamedTuple):
    """One unit capacitor, top plate first as in the kit subcircuit (c0 c1)."""

    top: str
    bottom: str
    model: str
    w: float
    l: float

    def line(self, index: int) -> str:
        return f"XC{index} {self.top} {self.bottom} {self.model} w={number(self.w)} l={number(self.l)}"


def unit_farads(side: float) -> float:
    """Value of one square unit at tt."""
    return AREA * (side + DW) ** 2


def unit_side(farads: float) -> float:
    """Side of the square unit nearest to `farads` at tt, on the grid."""
    return snap(math.sqrt(farads / AREA) - DW)


LEAST = unit_farads(tech.MIM_SIDE_MIN)
MOST = UNITS_MAX * unit_farads(tech.MIM_SIDE_MAX)


@dataclass(frozen=True)
class MimArray(Primitive):
    """c in `units` equal squares of sky130_fd_pr__cap_mim_m3_1, top plates on `top`.

    c and unit are in F (a number, or a string such as "4p").

    The count is c / unit rounded, and the side is then worked out from the
    kit model so that the whole array is c at tt. Without a unit the count
    comes from 250 fF units, held to UNITS_MAX. The bottom plates are one
    met3 sheet and the top plates a met4 mesh. Both nets leave on met2
    tracks below the array, the top one lowest.
    """

    c: float
    unit: float | None = None
    top: str = "C1"
    bottom: str = "VCM"
    name: str | None = None
    units: int = field(init=False)
    side: float = field(init=False)

    def __post_init__(self):
        set_ = object.__setattr__
        c = quantity(self.c, "F", "c", lo=0.0, lo_open=True)
        if c < LEAST * (1 - 1e-9):
            raise QuantityError("c", f"{format_si(c, 'F')} is under one unit of the least side "
                                     f"({format_si(LEAST, 'F')} at {tech.MIM_SIDE_MIN} um)")
        if c > MOST * (1 + 1e-9):
            raise QuantityError("c", f"{format_si(c, 'F')} is over {UNITS_MAX} units of the greatest side "
                                     f"({format_si(MOST, 'F')})")
        if self.unit is None:
            units = min(UNITS_MAX, max(1, math.floor(c / UNIT_DEFAULT + 0.5)))
            unit = None
        else:
            unit = quantity(self.unit, "F", "unit", lo=0.0, lo_open=True)
            units = math.floor(c / unit + 0.5)
            if units < 1:
                raise QuantityError("unit", f"{format_si(unit, 'F')} is over twice c ({format_si(c, 'F')})")
            if units > UNITS_MAX:
                raise QuantityError("unit", f"c / unit is {units} units, over the maximum {UNITS_MAX}")
        side = unit_side(c / units)
        if not tech.MIM_SIDE_MIN <= side <= tech.MIM_SIDE_MAX:
            raise QuantityError("unit", f"{units} units of {format_si(c / units, 'F')} need a side of {side} um, "
                                        f"outside {tech.MIM_SIDE_MIN} to {tech.MIM_SIDE_MAX} um")
        set_(self, "c", c)
        set_(self, "unit", unit)
        set_(self, "units", units)
        set_(self, "side", side)
        for argument in ("top", "bottom"):
            net_name(getattr(self, argument), argument)
        if self.top == self.bottom:
            raise QuantityError("bottom", f"both plates are on {self.bottom}")
        value = format_si(c).replace(".", "p")
        set_(self, "name", cell_name(self.name or f"mim_{value}"))

    @property
    def value(self) -> float:
        """Total at tt as drawn."""
        return self.units * unit_farads(self.side)

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.top, self.bottom)

    def devices(self) -> list[Unit]:
        return [Unit(self.top, self.bottom, MODEL, self.side, self.side) for _ in range(self.units)]

    # geometry

    @property
    def columns(self) -> int:
        return math.ceil(math.sqrt(self.units))

    @property
    def rows(self) -> int:
        return math.ceil(self.units / self.columns)

    @property
    def pitch(self) -> float:
        return round(self.side + SPACE, 3)

    def places(self) -> list[tuple[int, int]]:
        """(column, row) of each unit, bottom row first; a short top row is centred to the nearest column."""
        places = []
        for row in range(self.rows):
            here = min(self.columns, self.units - row * self.columns)
            start = (self.columns - here) // 2
            places += [(start + column, row) for column in range(here)]
        return places

    def drawing(self) -> Drawing:
        cell = gdstk.Cell(self.name)
        drawing = Drawing(cell, self.ports)
        side, pitch = self.side, self.pitch

        # the top track at y = 0, the bottom track under the edge of the plate
        top_y = 0.0
        bottom_y = snap_up(ISLAND_HALF + tech.MET3_WIDE_SPACE + VIA2_REACH)
        base = snap_up(ISLAND_HALF + tech.CAPM_SPACE_MET3)

        # units
        centres = {}
        for column, row in self.places():
            x0, y0 = round(column * pitch, 3), round(base + row * pitch, 3)
            capm = rect(cell, "capm", Box(x0, y0, round(x0 + side, 3), round(y0 + side, 3)))
            rect(cell, "met4", capm.grow(-MET4_INSET))
            cut_array(cell, "via3", capm.grow(-tech.CAPM_ENCL_VIA3), tech.VIA3, tech.VIA3_SPACE)
            centres[(column, row)] = (snap(x0 + side / 2), snap(y0 + side / 2))

        # top plates joined to their right and upper neighbours
        half = STRAP / 2
        for (column, row), (x, y) in centres.items():
            if (column + 1, row) in centres:
                rect(cell, "met4", Box(round(x, 3), round(y - half, 3), round(x + pitch, 3), round(y + half, 3)))
            if (column, row + 1) in centres:
                rect(cell, "met4", Box(round(x - half, 3), round(y, 3), round(x + half, 3), round(y + pitch, 3)))

        # one met3 plate under every unit, down over the bottom track
        grid = Box(0.0, base, round(self.columns * pitch - SPACE, 3),
                   round(base + self.rows * pitch - SPACE, 3))
        outline = grid.grow(tech.MET3_ENCL_CAPM)
        plate = rect(cell, "met3", Box(outline.x0, round(bottom_y - VIA2_REACH, 3), outline.x1, outline.y1))

        # landing of the top net: via3 pair under the spine, via2 pair to its left
        spine_x, spine_top = centres[(self.columns // 2, 0)]
        via3_x = [round(spine_x + offset * VIA3_PITCH / 2, 3) for offset in (-1, 1)]
        via2_right = round(via3_x[0] - tech.VIA3 / 2 - CUT_GAP - tech.VIA2 / 2, 3)
        via2_x = [via2_right, round(via2_right - VIA2_PITCH, 3)]
        for x in via3_x:
            rect(cell, "via3", Box.around(x, top_y, tech.VIA3))
        for x in via2_x:
            via2_at(cell, x, top_y)
        rect(cell, "met3", Box(round(via2_x[-1] - VIA2_REACH, 3), round(top_y - ISLAND_HALF, 3),
                               round(via3_x[-1] + tech.VIA3 / 2 + tech.MET3_ENCL_VIA3_ONE, 3),
                               round(top_y + ISLAND_HALF, 3)))
        rect(cell, "met4", Box(round(spine_x - half, 3), round(top_y - tech.VIA3 / 2 - tech.MET4_ENCL_VIA3, 3),
                               round(spine_x + half, 3), spine_top))

        # met2 tracks across the cell
        x0 = min(plate.x0, snap_down(via2_x[-1] - tech.VIA2 / 2 - tech.MET2_ENCL_VIA2_ONE))
        x1 = plate.x1
        for net, y in ((self.top, top_y), (self.bottom, bottom_y)):
            track = Track(y, x0, x1, "met2", tech.TRACK_WIDTH)
            rect(cell, "met2", track.box)
            drawing.add_track(net, track)
        end = max(tech.MET2_ENCL_VIA2_ONE, tech.MET3_ENCL_VIA2)
        landing = Box(round(plate.x0 + end, 3), round(bottom_y - tech.VIA2 / 2, 3),
                      round(x1 - end, 3), round(bottom_y + tech.VIA2 / 2, 3))
        cut_array(cell, "via2", landing, tech.VIA2, tech.VIA2_SPACE)

        drawing.label_ports()
        drawing.to_origin()
        return drawing
