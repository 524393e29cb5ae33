"""Layouts for tests/test_checks.py, drawn from the primitives and then edited with gdstk."""

from pathlib import Path

import gdstk

from levbiquadlib import tech
from levbiquadlib.prims.mim import MimArray
from levbiquadlib.prims.mirror import Mirror
from levbiquadlib.prims.pair import Pair
from levbiquadlib.prims.res import PolyResistor
from levbiquadlib.prims.ring import Guarded

PITCH = round(tech.LICON + tech.LICON_SPACE, 3)


def pair() -> Pair:
    return Pair("nfet_01v8_lvt", 4, 0.5, fingers=4)


def mirror() -> Mirror:
    return Mirror("pfet_01v8_lvt", 8, 0.35, "2:2:2")


def resistor() -> PolyResistor:
    return PolyResistor("20k")


def guarded_pair() -> gdstk.Cell:
    return Guarded(pair()).layout()


def guarded_mirror() -> gdstk.Cell:
    return Guarded(mirror()).layout()


def guarded_resistor() -> gdstk.Cell:
    return Guarded(resistor()).layout()


def mim() -> gdstk.Cell:
    return MimArray(1e-12).layout()


def write(path: Path, *cells: gdstk.Cell) -> Path:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


# shapes by layer

def shapes(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    number, datatype = tech.LAYERS[layer]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def box(polygon: gdstk.Polygon) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)


def add(cell: gdstk.Cell, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
    number, datatype = tech.LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def ring_outline(cell: gdstk.Cell) -> tuple[float, float, float, float]:
    boxes = [box(p) for p in shapes(cell, "tap")]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def bottom_side(cell: gdstk.Cell) -> gdstk.Polygon:
    x0, y0, x1, _ = ring_outline(cell)
    return next(p for p in shapes(cell, "tap") if box(p)[:3] == (x0, y0, x1))


def cuts_on(cell: gdstk.Cell, side: tuple[float, float, float, float]) -> list[gdstk.Polygon]:
    x0, y0, x1, y1 = side
    inside = [p for p in shapes(cell, "licon1")
              if box(p)[0] >= x0 and box(p)[2] <= x1 and box(p)[1] >= y0 and box(p)[3] <= y1]
    return sorted(inside, key=lambda p: box(p)[0])


# ring edits

def open_ring(cell: gdstk.Cell, gap: float = PITCH) -> tuple[float, float]:
    """Cut a gap of `gap` um out of the middle of the bottom side; returns the gap's middle."""
    side = bottom_side(cell)
    x0, y0, x1, y1 = box(side)
    middle = round(round((x0 + x1) / 2 / tech.GRID) * tech.GRID, 3)
    left, right = round(middle - gap / 2, 3), round(middle + gap / 2, 3)
    cell.remove(side)
    add(cell, "tap", x0, y0, left, y1)
    add(cell, "tap", right, y0, x1, y1)
    return middle, round((y0 + y1) / 2, 3)


def strip_left_side(cell: gdstk.Cell) -> int:
    """Remove every licon1 cut of the left side; returns how many went."""
    x0, _, _, _ = ring_outline(cell)
    side = next(p for p in shapes(cell, "tap") if box(p)[0] == x0 and box(p)[2] == round(x0 + tech.TAP_WIDTH, 3))
    cuts = cuts_on(cell, box(side))
    cell.remove(*cuts)
    return len(cuts)


def move_cut(cell: gdstk.Cell, dx: float) -> float:
    """Move the middle cut of the bottom side right by dx; returns the stretch left open before it."""
    cuts = cuts_on(cell, box(bottom_side(cell)))
    index = len(cuts) // 2
    cuts[index].translate(dx, 0)
    return round(box(cuts[index])[0] - box(cuts[index - 1])[2], 3)


def add_outside(cell: gdstk.Cell, other: gdstk.Cell, space: float = 2.0) -> None:
    """Copy `other` to the right of everything in `cell`, outside its ring."""
    (_, _), (x1, _) = cell.bounding_box()
    (ox0, oy0), (_, _) = other.bounding_box()
    dx = round(x1 + space - ox0, 3)
    for polygon in other.polygons:
        cell.add(polygon.copy().translate(dx, -oy0))


# row edits

def gates(cell: gdstk.Cell) -> list[gdstk.Polygon]:
    """The poly stripes that cross the diffusion, left to right."""
    diffusion = [box(p) for p in shapes(cell, "diff")]
    low, high = min(b[1] for b in diffusion), max(b[3] for b in diffusion)
    stripes = [p for p in shapes(cell, "poly") if box(p)[1] < low and box(p)[3] > high]
    return sorted(stripes, key=lambda p: box(p)[0])


def move_finger(cell: gdstk.Cell, index: int, dx: float) -> None:
    """Move gate `index` (counted from the left, dummies included) with its poly head by dx."""
    stripe = gates(cell)[index]
    x0, _, x1, _ = box(stripe)
    centre = (x0 + x1) / 2
    for polygon in shapes(cell, "poly"):
        b = box(polygon)
        if abs((b[0] + b[2]) / 2 - centre) < 1e-6:
            polygon.translate(dx, 0)


def pair_gate_nets() -> list[str]:
    """Gate net of each finger of pair(), left to right."""
    return list(g for g in pair().row.gates if g is not None)
