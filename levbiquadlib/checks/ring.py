"""Tap rings: closed, contacted all round, and around every device of their well."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..prims.ring import CORNER

PITCH = round(tech.LICON + tech.LICON_SPACE, 3)

# GuardRing.draw runs the cuts of its bottom and top sides from CORNER inside
# the outer corners, and those of its left and right sides from this far
# inside the bottom and top sides, then centres each row of cuts in what is
# left. The end stretch of a side is allowed that inset plus one pitch.
SIDE_INSET = max(tech.LICON_SPACE, tech.MCON_SPACE)


@dataclass
class Ring:
    kind: str                 # "p-tap" or "n-tap"
    hole: kdb.Polygon
    well: int | None          # index of the n-well polygon an n-tap ring sits in


def _kind(tap: kdb.Region, psdm: kdb.Region, nsdm: kdb.Region, nwell: kdb.Region) -> str | None:
    if not tap.interacting(psdm).is_empty() and tap.interacting(nwell).is_empty():
        return "p-tap"
    if not tap.interacting(nsdm).is_empty() and not tap.inside(nwell).is_empty():
        return "n-tap"
    return None


def _opening(polygon: kdb.Polygon) -> kdb.Point:
    """Where an open tap leaves its bounding box: the middle of the widest stretch of the box's edge it misses."""
    box = polygon.bbox()
    edge = kdb.Region(box) - kdb.Region(box.enlarged(-1, -1))
    missed = list((edge - kdb.Region(polygon)).merged().each())
    if not missed:
        return box.p1
    widest = max(missed, key=lambda piece: max(piece.bbox().width(), piece.bbox().height()))
    return widest.bbox().center()


def _contacts(layout, name: str, outer: kdb.Box, hole: kdb.Box, licon: kdb.Region) -> list[str]:
    """Stretches of the four sides without a cut, longer than the primitive ever leaves."""
    units = lambda value: round(value / layout.dbu)
    pitch = units(PITCH)
    sides = (
        ("bottom", kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x", units(CORNER)),
        ("top", kdb.Box(outer.left, hole.top, outer.right, outer.top), "x", units(CORNER)),
        ("left", kdb.Box(outer.left, hole.bottom, hole.left, hole.top), "y", units(SIDE_INSET)),
        ("right", kdb.Box(hole.right, hole.bottom, outer.right, hole.top), "y", units(SIDE_INSET)),
    )
    failures = []
    for side, box, axis, inset in sides:
        cuts = sorted((c.bbox().left, c.bbox().right) if axis == "x" else (c.bbox().bottom, c.bbox().top)
                      for c in (licon & kdb.Region(box)).each())
        if not cuts:
            failures.append(f"{name}: no contact on its {side} side")
            continue

        # stretches between the cuts, and from each end of the side to its nearest cut
        start, end = (box.left, box.right) if axis == "x" else (box.bottom, box.top)
        stretches = [(start, cuts[0][0], inset + pitch)]
        reach = cuts[0][1]
        for low, high in cuts[1:]:
            if low > reach:
                stretches.append((reach, low, pitch))
            reach = max(reach, high)
        stretches.append((reach, end, inset + pitch))
        for low, high, limit in stretches:
            if high - low > limit:
                where = layout.at(low, box.center().y) if axis == "x" else layout.at(box.center().x, low)
                failures.append(f"{name}: no contact over {layout.um(high - low):.3f} um of its {side} side, "
                                f"from {where}")
    return failures


def _unguarded(layout, kind: str, gates: kdb.Region, diff: kdb.Region, where: str) -> list[str]:
    """One line for each group of diffusion islands, no more than a row's break apart, with gates outside every ring."""
    reach = round(tech.HVDIFF_SPACE / 2 / layout.dbu)
    groups = diff.interacting(gates).sized(reach).merged()
    lines = []
    for group in sorted(groups.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        count = gates.inside(kdb.Region(group)).count()
        box = group.bbox().enlarged(-reach, -reach)
        lines.append(f"{count} {kind} gate{'s' * (count != 1)} at {layout.at(box.left, box.bottom)} "
                     f"{'lies' if count == 1 else 'lie'} outside every {where}")
    return lines


def check_rings(layout) -> tuple[list[str], int]:
    """Failures, one line each, and the number of rings judged."""
    tap = layout.region("tap")
    licon = layout.region("licon1")
    nwell = layout.region("nwell")
    psdm, nsdm = layout.region("psdm"), layout.region("nsdm")
    wells = list(nwell.each())

    failures: list[str] = []
    rings: list[Ring] = []
    for polygon in tap.each():
        box = polygon.bbox()
        alone = kdb.Region(polygon)
        kind = _kind(alone, psdm, nsdm, nwell)
        name = f"{kind or 'tap'} ring at {layout.at(box.left, box.bottom)}"
        if kind is None:
            failures.append(f"{name}: neither a p-tap (under psdm, outside n-well) nor an n-tap "
                            f"(under nsdm, in n-well)")
        holes = polygon.holes()
        if holes == 0:
            failures.append(f"{name}: open, the tap breaks off at {layout.at(*_xy(_opening(polygon)))}")
            continue
        if holes > 1:
            failures.append(f"{name}: the tap encloses {holes} openings where a ring has one")
            continue
        hole = kdb.Polygon(list(polygon.each_point_hole(0)))
        if polygon.num_points_hull() != 4 or hole.num_points() != 4 or not polygon.is_rectilinear():
            failures.append(f"{name}: not a rectangular ring, so its contacts cannot be judged")
            continue
        failures += _contacts(layout, name, box, hole.bbox(), licon)
        if kind is not None:
            well = next((index for index, shape in enumerate(wells)
                         if not alone.inside(kdb.Region(shape)).is_empty()), None)
            rings.append(Ring(kind, hole, well))

    # devices: MOS gates, and xhigh_po bodies, which are poly too but no gate
    poly, diff = layout.region("poly"), layout.region("diff")
    polyres, urpm = layout.region("polyres"), layout.region("urpm")
    gates = (poly & diff) - polyres - urpm
    nmos = gates.not_overlapping(nwell)
    pmos = gates.inside(nwell)
    for gate in gates.overlapping(nwell).not_inside(nwell).each():
        failures.append(f"gate at {layout.at(*_xy(gate.bbox().p1))} straddles an n-well edge")

    p_holes = kdb.Region([ring.hole for ring in rings if ring.kind == "p-tap"])
    failures += _unguarded(layout, "NMOS", nmos.not_inside(p_holes), diff, "p-tap ring")
    bodies = (poly & polyres).not_inside(p_holes)
    for resistor in urpm.interacting(bodies).each():
        box = resistor.bbox()
        count = bodies.inside(kdb.Region(resistor)).count()
        failures.append(f"xhigh_po resistor of {count} strip{'s' * (count != 1)} at {layout.at(box.left, box.bottom)} "
                        f"lies outside every p-tap ring")
    for body in bodies.not_interacting(urpm).each():
        failures.append(f"xhigh_po resistor at {layout.at(*_xy(body.bbox().p1))} lies outside every p-tap ring")
    for index, shape in enumerate(wells):
        n_holes = kdb.Region([ring.hole for ring in rings if ring.kind == "n-tap" and ring.well == index])
        inside = pmos.inside(kdb.Region(shape)).not_inside(n_holes)
        failures += _unguarded(layout, "PMOS", inside, diff, "n-tap ring of its n-well")
    return failures, len(rings)


def _xy(point: kdb.Point) -> tuple[int, int]:
    return point.x, point.y
