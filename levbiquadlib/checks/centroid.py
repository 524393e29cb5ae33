"""Rows of MOS fingers: the devices of a row share one centroid and mirror about its middle."""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech

# Islands join one row across a break of up to HVDIFF_SPACE, and only in
# thick oxide. Thin-oxide rows placed side by side (the branches of a
# CommonGate) stand DIFF_SPACE apart, which is also the break a thin row
# leaves around its dummy islands, so in thin oxide only continuous diffusion
# makes a row, and a dummy island is a row of its own.
BREAK = tech.HVDIFF_SPACE

CONDUCTORS = ("tap", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")
# lower metal, cut, upper metal. Via3 is joined apart, because over capm it lands on the
# capacitor's top plate rather than on met3.
STACK = (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"))
LABELLED = ("li1", "met1", "met2", "met3", "met4")


@dataclass
class Finger:
    box: kdb.Box
    gate: int                 # net of the gate
    diffusions: frozenset     # nets of the diffusion on each side

    @property
    def dummy(self) -> bool:
        return self.diffusions == {self.gate}

    @property
    def device(self):
        return "dummy" if self.dummy else (self.gate, self.diffusions)


@dataclass
class Row:
    band: tuple[int, int, int, int]      # gate y0, y1 and diffusion y0, y1
    islands: list[kdb.Box]
    fingers: list[Finger] = field(default_factory=list)


class Nets:
    """Connectivity of the flattened top cell, from diffusion and poly up to met4, named by its labels."""

    def __init__(self, layout):
        self.layout = layout
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout.layout, layout.top, []))
        drawn = {name: l2n.make_layer(layout.layer(name), name)
                 for name in ("diff", "poly", "polyres", "urpm", *CONDUCTORS)}
        self.gates = (drawn["poly"] & drawn["diff"]) - drawn["polyres"] - drawn["urpm"]
        self.sd = drawn["diff"] - self.gates
        # a resistor body joins nothing, so that its two ends stay two nets
        self.poly = drawn["poly"] - drawn["polyres"]
        via3 = drawn["via3"]
        on_capm, plain = via3 & drawn["capm"], via3 - drawn["capm"]
        for name, region in (("gate", self.gates), ("sd", self.sd), ("conductor_poly", self.poly),
                             ("via3_capm", on_capm), ("via3_plain", plain)):
            l2n.register(region, name)

        for region in (self.sd, self.poly, on_capm, plain, *(drawn[name] for name in CONDUCTORS)):
            l2n.connect(region)
        licon = drawn["licon1"]
        for region in (self.sd, drawn["tap"], self.poly, drawn["li1"]):
            l2n.connect(licon, region)
        for lower, cut, upper in STACK:
            l2n.connect(drawn[lower], drawn[cut])
            l2n.connect(drawn[cut], drawn[upper])
        l2n.connect(drawn["met3"], plain)
        l2n.connect(plain, drawn["met4"])
        l2n.connect(drawn["capm"], on_capm)
        l2n.connect(on_capm, drawn["met4"])
        for name in LABELLED:
            text = l2n.make_text_layer(layout.layer(name, tech.LABEL_PURPOSE), f"{name}_label")
            l2n.connect(drawn[name], text)
        l2n.extract_netlist()
        self.l2n = l2n
        self.names: dict[int, str] = {}
        for circuit in l2n.netlist().each_circuit():
            for net in circuit.each_net():
                if net.name:
                    self.names[net.cluster_id] = net.name

    def probe(self, region: kdb.Region, x: int, y: int) -> int | None:
        net = self.l2n.probe_net(region, kdb.DPoint(self.layout.um(x), self.layout.um(y)))
        return None if net is None else net.cluster_id


def _finger(nets: Nets, box: kdb.Box) -> Finger:
    centre = box.center()
    gate = nets.probe(nets.poly, centre.x, centre.y)
    sides = (nets.probe(nets.sd, box.left - 1, centre.y), nets.probe(nets.sd, box.right + 1, centre.y),
             nets.probe(nets.sd, centre.x, box.bottom - 1), nets.probe(nets.sd, centre.x, box.top + 1))
    return Finger(box, gate, frozenset(net for net in sides if net is not None))


def rows(layout, nets: Nets) -> tuple[list[Row], list[str]]:
    """Fingers grouped into rows, and a line for each gate that cannot be judged."""
    problems = []
    diff = layout.region("diff")
    thick = diff.inside(layout.region("hvi"))
    bands: dict[tuple, list[tuple[kdb.Box, list[Finger]]]] = defaultdict(list)
    for island in diff.each():
        inside = nets.gates.inside(kdb.Region(island))
        fingers = []
        for gate in inside.each():
            if not gate.is_box():
                problems.append(f"gate at {layout.at(gate.bbox().left, gate.bbox().bottom)} is not a rectangle, "
                                f"so its row cannot be judged")
                continue
            fingers.append(_finger(nets, gate.bbox()))
        box = island.bbox()
        by_band = defaultdict(list)
        for finger in fingers:
            by_band[(finger.box.bottom, finger.box.top, box.bottom, box.top)].append(finger)
        for band, members in by_band.items():
            bands[band].append((box, members))

    limit = round(BREAK / layout.dbu)
    thick_boxes = {island.bbox() for island in thick.each()}
    found = []
    for band, islands in bands.items():
        islands.sort(key=lambda item: item[0].left)
        row = None
        previous = None
        for box, fingers in islands:
            joined = (row is not None and box.left - previous.right <= limit
                      and box in thick_boxes and previous in thick_boxes)
            if not joined:
                row = Row(band, [])
                found.append(row)
            row.islands.append(box)
            row.fingers += fingers
            previous = box
    return found, problems


def _centroid(boxes: list[kdb.Box]) -> tuple[float, float]:
    area = sum(box.area() for box in boxes)
    x = sum(box.area() * (box.left + box.right) / 2 for box in boxes) / area
    y = sum(box.area() * (box.bottom + box.top) / 2 for box in boxes) / area
    return x, y


def _describe(layout, nets: Nets, device, centre) -> str:
    """A device by its centroid, with the names of those of its nets that carry a label."""
    gate, diffusions = device
    parts = []
    if gate in nets.names:
        parts.append(f"gate {nets.names[gate]}")
    named = sorted(nets.names[net] for net in diffusions if net in nets.names)
    if named:
        parts.append(f"diffusion{'s' * (len(named) > 1)} {' and '.join(named)}")
    text = f"the device at {layout.at(*centre)}"
    return f"{text} ({', '.join(parts)})" if parts else text


def judge(layout, nets: Nets, row: Row) -> list[str]:
    devices: dict = defaultdict(list)
    for finger in row.fingers:
        devices[finger.device].append(finger.box)
    real = [device for device in devices if device != "dummy"]
    if len(real) < 2:
        return []
    x0 = min(finger.box.left for finger in row.fingers)
    name = f"row at {layout.at(x0, row.band[0])}"
    failures = []
    tolerance = tech.GRID / layout.dbu + 1e-6

    # centroids: the two devices furthest apart in x, and in y
    centres = {device: _centroid(devices[device]) for device in real}
    for axis in (0, 1):
        worst = max(((a, b) for a in real for b in real),
                    key=lambda pair: abs(centres[pair[0]][axis] - centres[pair[1]][axis]))
        spread = abs(centres[worst[0]][axis] - centres[worst[1]][axis])
        if spread > tolerance:
            first, second = sorted(worst, key=lambda device: centres[device][axis])
            failures.append(f"{name}: centroids {layout.um(spread):.4f} um apart in {'xy'[axis]} between "
                            f"{_describe(layout, nets, first, centres[first])} and "
                            f"{_describe(layout, nets, second, centres[second])}")

    # mirror symmetry about the middle of the row's gates, dummies included
    twice_middle = x0 + max(finger.box.right for finger in row.fingers)
    slack = tech.GRID / layout.dbu / 2
    unmatched = []
    for finger in row.fingers:
        box = finger.box
        image = (twice_middle - box.right, box.bottom, twice_middle - box.left, box.top)
        if not any(all(abs(a - b) <= slack for a, b in zip(image, (o.left, o.bottom, o.right, o.top)))
                   for o in devices[finger.device]):
            unmatched.append(finger)
    if unmatched:
        first = min(unmatched, key=lambda finger: finger.box.left)
        owner = "a dummy" if first.dummy else _describe(layout, nets, first.device, centres[first.device])
        where = f"at {layout.at(first.box.left, first.box.bottom)} of {owner}"
        count = len(unmatched)
        lost = f"the gate {where} has no image" if count == 1 else f"{count} gates have no image, the first {where}"
        failures.append(f"{name}: not mirror-symmetric about x = {layout.um(twice_middle / 2):.4f}, {lost}")
    return failures


def check_rows(layout) -> tuple[list[str], int]:
    """Failures, one line each, and the number of rows of two or more devices judged."""
    nets = Nets(layout)
    found, failures = rows(layout, nets)
    judged = 0
    for row in sorted(found, key=lambda row: (row.band[0], row.islands[0].left)):
        real = {finger.device for finger in row.fingers} - {"dummy"}
        if len(real) >= 2:
            judged += 1
        failures += judge(layout, nets, row)
    return failures, judged
