"""A row of MOS fingers with shared diffusions and a met2 track for every net."""

from __future__ import annotations

from dataclasses import dataclass

import gdstk

from .. import tech
from ..geometry import Box, Drawing, Track, cut_array, rect, snap, snap_down, snap_up, via_at
from ..units import QuantityError
from .base import Primitive, cell_name, net_name, size_um

# Row geometry derived from the rules
HEAD_MIN = tech.LICON + 2 * tech.LICON_POLY_ENCL                     # 0.27, poly head across
STRIP_MIN = tech.LICON + 2 * tech.LICON_GATE_SPACE                   # 0.28, contacted diffusion between gates
END = snap_up(tech.LICON_GATE_SPACE + tech.LICON + tech.LICON_DIFF_ENCL_ONE)  # 0.285, diffusion past the last gate
END_CONTACT = round(END - tech.LICON_GATE_SPACE - tech.LICON / 2, 3)  # 0.145, end contact centre from the diffusion edge
HALF_COLUMN = tech.COLUMN_WIDTH / 2
HALF_TRACK = tech.TRACK_WIDTH / 2

# The head li1 is drawn 0.09 past its licon rather than 0.08, which keeps its
# area over li.6, so the head sits 0.28 under the diffusion: li.3 to the
# strip li1 decides it, not licon.9.
HEAD_LI_ENCL = 0.09
HEAD_LICON_TOP = -round(tech.LI_SPACE + HEAD_LI_ENCL + tech.LI_ENCL_LICON_ONE - tech.LICON_DIFF_ENCL_ONE, 3)
HEAD_LICON = Box(0, HEAD_LICON_TOP - tech.LICON, 0, HEAD_LICON_TOP)
HEAD_POLY_Y = (round(HEAD_LICON.y0 - tech.LICON_POLY_ENCL_ONE, 3), round(HEAD_LICON.y1 + tech.LICON_POLY_ENCL_ONE, 3))
HEAD_LI_Y = (round(HEAD_LICON.y0 - HEAD_LI_ENCL, 3), round(HEAD_LICON.y1 + HEAD_LI_ENCL, 3))
NPC_Y = (round(HEAD_LICON.y0 - tech.NPC_ENCL_LICON, 3), round(HEAD_LICON.y1 + tech.NPC_ENCL_LICON, 3))

DIFF_TRACK_Y0 = HALF_TRACK                     # first diffusion track lies over the bottom of the diffusion
GATE_TRACK_Y0 = round(NPC_Y[0] - HALF_TRACK, 3)  # first gate track lies under the heads
VIA_REACH = round(tech.VIA / 2 + tech.MET1_ENCL_VIA_ONE, 3)  # met1 past a via's centre, along a column
TRACK_END = round(HALF_COLUMN - tech.VIA / 2 - tech.MET2_ENCL_VIA_ONE, 3)  # track end inside the last column edge

assert HEAD_LICON_TOP <= -tech.LICON_POLY_SPACE_PDIFF
assert all(d.l_min >= tech.HVPOLY_LENGTH and d.w_min >= tech.HVDIFF_WIDTH for d in tech.DEVICES.values() if d.thick)


def _nets(values, argument: str, count: int | None = None, breaks: bool = False) -> tuple[str, ...]:
    if isinstance(values, str) or not isinstance(values, (list, tuple)):
        raise QuantityError(argument, f"a list of net names is needed, not {values!r}")
    nets = tuple(None if breaks and v is None else net_name(v, argument) for v in values)
    if not nets:
        raise QuantityError(argument, "no nets given")
    if count is not None and len(nets) != count:
        raise QuantityError(argument, f"{len(nets)} nets given where the row needs {count}")
    return nets


@dataclass(frozen=True)
class MosRow(Primitive):
    """Fingers side by side: gate i lies between diffusions i and i + 1.

    A finger whose gate and both diffusions are one net is a dummy, which
    LVS drops as shorted. Every net gets a met2 track across the whole row,
    diffusion nets over the diffusion and gate nets under the poly heads. A
    net that is both gets both tracks, joined by a met1 strap at the right.

    A gate of None breaks the diffusion: diffusions i and i + 1 then end two
    islands, each contacted as the end of a row. A thick-oxide device gets
    its markers over the whole row, and its breaks keep the HV spacing.
    """

    device: str
    w: float
    l: float
    diffusions: tuple[str, ...]
    gates: tuple[str, ...]
    body: str
    name: str = "mos_row"
    order: tuple[str, ...] | None = None

    def __post_init__(self):
        device = tech.device(self.device)
        set_ = object.__setattr__
        set_(self, "device", device.name)
        set_(self, "w", size_um(self.w, "w", device.w_min, device.w_max))
        set_(self, "l", size_um(self.l, "l", device.l_min, device.l_max))
        gates = _nets(self.gates, "gates", breaks=True)
        for index, gate in enumerate(gates):
            if gate is None and (index in (0, len(gates) - 1) or gates[index - 1] is None):
                raise QuantityError("gates", f"the break at {index} needs a gate on each side")
        set_(self, "gates", gates)
        set_(self, "diffusions", _nets(self.diffusions, "diffusions", len(gates) + 1))
        set_(self, "body", net_name(self.body, "body"))
        set_(self, "name", cell_name(self.name))
        if self.order is not None:
            order = _nets(self.order, "order")
            if sorted(order) != sorted(self._appearance()):
                raise QuantityError("order", f"{order} is not an order of the nets {self._appearance()}")
            set_(self, "order", order)

    def _appearance(self) -> tuple[str, ...]:
        seen: list[str] = []
        for net in (*self.diffusions, *self.gates, self.body):
            if net is not None and net not in seen:
                seen.append(net)
        return tuple(seen)

    @property
    def kind(self) -> tech.Device:
        return tech.DEVICES[self.device]

    @property
    def ports(self) -> tuple[str, ...]:
        return self.order or self._appearance()

    @property
    def fingers(self) -> int:
        return sum(gate is not None for gate in self.gates)

    def devices(self):
        model = self.kind.model
        return [(self.diffusions[i], gate, self.diffusions[i + 1], self.body, model, self.w, self.l)
                for i, gate in enumerate(self.gates) if gate is not None]

    # geometry

    @property
    def strip(self) -> float:
        """Contacted diffusion between two gates."""
        head = max(self.l, HEAD_MIN)
        need = max(STRIP_MIN, head + tech.POLY_SPACE - self.l, tech.COLUMN_PITCH - self.l)
        return round(snap_up(need / 2) * 2, 3)

    @property
    def pitch(self) -> float:
        return round(self.l + self.strip, 3)

    @property
    def gap(self) -> float:
        """Diffusion space at a break."""
        return tech.HVDIFF_SPACE if self.kind.thick else tech.DIFF_SPACE

    def _edges(self) -> list[float]:
        edges, x = [], END
        last = len(self.gates) - 1
        for index, gate in enumerate(self.gates):
            edges.append(x)
            if gate is None:
                x = round(x + self.gap + END, 3)
            elif index < last and self.gates[index + 1] is None:
                x = round(x + self.l + END, 3)
            else:
                x = round(x + self.pitch, 3)
        return edges

    def gate_x(self, index: int) -> float:
        """Left edge of gate `index`, or of the gap at a break, with the diffusion starting at x = 0."""
        return self._edges()[index]

    def strip_x(self, index: int) -> float:
        """Centre of the contacts of diffusion `index`."""
        if index == 0:
            return END_CONTACT
        if index == len(self.gates) or self.gates[index] is None:
            return round(self.gate_x(index - 1) + self.l + END - END_CONTACT, 3)
        if self.gates[index - 1] is None:
            return round(self.gate_x(index - 1) + self.gap + END_CONTACT, 3)
        return round(self.gate_x(index - 1) + self.l + self.strip / 2, 3)

    @property
    def islands(self) -> list[Box]:
        """The diffusion between breaks, left to right."""
        boxes, start = [], 0
        for index, gate in enumerate(self.gates):
            if gate is None:
                boxes.append(Box(start, 0, self.gate_x(index), self.w))
                start = round(self.gate_x(index) + self.gap, 3)
        boxes.append(Box(start, 0, round(self.gate_x(len(self.gates) - 1) + self.l + END, 3), self.w))
        return boxes

    @property
    def diffusion_box(self) -> Box:
        return Box(0, 0, self.islands[-1].x1, self.w)

    def track_nets(self) -> tuple[tuple[str, ...], tuple[str, ...]]:
        """(diffusion nets, gate nets), each in order of appearance, one track each."""
        upper = tuple(dict.fromkeys(self.diffusions))
        lower = tuple(dict.fromkeys(gate for gate in self.gates if gate is not None))
        return upper, lower

    def drawing(self) -> Drawing:
        cell = gdstk.Cell(self.name)
        drawing = Drawing(cell, self.ports)
        kind = self.kind
        w, l = self.w, self.l
        diffusion = self.diffusion_box
        upper, lower = self.track_nets()
        upper_y = {net: round(DIFF_TRACK_Y0 + k * tech.TRACK_PITCH, 3) for k, net in enumerate(upper)}
        lower_y = {net: round(GATE_TRACK_Y0 - k * tech.TRACK_PITCH, 3) for k, net in enumerate(lower)}
        columns: list[Box] = []

        # diffusion, implant, well and threshold layers
        for island in self.islands:
            rect(cell, "diff", island)
        rect(cell, kind.implant, diffusion.grow(tech.SDM_ENCL_DIFF))
        if kind.vt:
            rect(cell, kind.vt, diffusion.grow(tech.LVTN_ENCL_GATE))
        if kind.well:
            well = diffusion.grow(tech.NWELL_ENCL_PDIFF)
            rect(cell, kind.well, well.grow(max(0.0, snap_up((tech.NWELL_WIDTH - well.width) / 2)),
                                            max(0.0, snap_up((tech.NWELL_WIDTH - well.height) / 2))))

        # thick-oxide markers, which must not cut any poly
        if kind.markers:
            marked = Box(diffusion.x0, HEAD_POLY_Y[0], diffusion.x1, diffusion.y1).grow(tech.HVI_ENCL_DIFFTAP)
            for layer in kind.markers:
                rect(cell, layer, marked)

        # contacted diffusion strips, each with a met1 column up to its track
        edge = tech.LICON_DIFF_ENCL_ONE
        for index, net in enumerate(self.diffusions):
            x = self.strip_x(index)
            region = Box(round(x - tech.LICON / 2, 3), edge, round(x + tech.LICON / 2, 3), round(w - edge, 3))
            licons = cut_array(cell, "licon1", region, tech.LICON, tech.LICON_SPACE)
            mcons = cut_array(cell, "mcon", region, tech.MCON, tech.MCON_SPACE)
            top = max(max(c.y1 for c in licons) + tech.LI_ENCL_LICON_ONE, max(c.y1 for c in mcons))
            bottom = min(min(c.y0 for c in licons) - tech.LI_ENCL_LICON_ONE, min(c.y0 for c in mcons))
            rect(cell, "li1", Box(region.x0, round(bottom, 3), region.x1, round(top, 3)))
            y = upper_y[net]
            via_at(cell, x, y)
            low = min(min(c.y0 for c in mcons) - tech.MET1_ENCL_MCON_ONE, y - VIA_REACH)
            high = max(max(c.y1 for c in mcons) + tech.MET1_ENCL_MCON_ONE, y + VIA_REACH)
            columns.append(rect(cell, "met1", Box(round(x - HALF_COLUMN, 3), round(low, 3),
                                                  round(x + HALF_COLUMN, 3), round(high, 3))))

        # gates with a contacted poly head under the diffusion
        head = max(l, HEAD_MIN)
        licon_x = []
        for index, net in enumerate(self.gates):
            if net is None:
                continue
            x0 = self.gate_x(index)
            centre = snap(x0 + l / 2)
            rect(cell, "poly", Box(x0, HEAD_POLY_Y[1], round(x0 + l, 3), round(w + tech.POLY_EXT_GATE, 3)))
            head_x0 = snap_down(x0 + (l - head) / 2)
            rect(cell, "poly", Box(head_x0, HEAD_POLY_Y[0], round(head_x0 + head, 3), HEAD_POLY_Y[1]))
            region = Box(round(head_x0 + tech.LICON_POLY_ENCL, 3), HEAD_LICON.y0,
                         round(head_x0 + head - tech.LICON_POLY_ENCL, 3), HEAD_LICON.y1)
            licons = cut_array(cell, "licon1", region, tech.LICON, tech.LICON_SPACE)
            mcon = rect(cell, "mcon", Box.around(centre, round((HEAD_LICON.y0 + HEAD_LICON.y1) / 2, 3), tech.MCON))
            licon_x += [licons[0].x0, licons[-1].x1]
            rect(cell, "li1", Box(min(licons[0].x0, mcon.x0), HEAD_LI_Y[0], max(licons[-1].x1, mcon.x1), HEAD_LI_Y[1]))
            y = lower_y[net]
            via_at(cell, centre, y)
            columns.append(rect(cell, "met1", Box(round(centre - HALF_COLUMN, 3), round(y - VIA_REACH, 3),
                                                  round(centre + HALF_COLUMN, 3),
                                                  round(mcon.y1 + tech.MET1_ENCL_MCON_ONE, 3))))
        rect(cell, "npc", Box(round(min(licon_x) - tech.NPC_ENCL_LICON, 3), NPC_Y[0],
                              round(max(licon_x) + tech.NPC_ENCL_LICON, 3), NPC_Y[1]))

        # straps join the two tracks of a net that is both a gate and a diffusion
        x = snap_up(max(c.x1 for c in columns) + tech.MET1_SPACE + HALF_COLUMN)
        for net in (n for n in upper if n in lower_y):
            low, high = lower_y[net], upper_y[net]
            via_at(cell, x, low)
            via_at(cell, x, high)
            columns.append(rect(cell, "met1", Box(round(x - HALF_COLUMN, 3), round(low - VIA_REACH, 3),
                                                  round(x + HALF_COLUMN, 3), round(high + VIA_REACH, 3))))
            x = round(x + tech.COLUMN_PITCH, 3)

        # tracks over the full width of the row
        x0 = round(min(c.x0 for c in columns) + TRACK_END, 3)
        x1 = round(max(c.x1 for c in columns) - TRACK_END, 3)
        for net, y in (*upper_y.items(), *lower_y.items()):
            track = Track(y, x0, x1, "met2", tech.TRACK_WIDTH)
            rect(cell, "met2", track.box)
            drawing.add_track(net, track)

        drawing.label_ports()
        drawing.to_origin()
        return drawing


def interleave(counts: list[int]) -> list[int]:
    """An order of units, counts[i] of device i, that puts every centroid as near the middle as it can.

    Units go in mirrored pairs of slots, and each device's pairs are spread
    evenly from the middle outwards. The odd units left over take the middle slots,
    the device with the fewest units nearest the centre, because one unit
    off centre moves its centroid most.
    """
    total = sum(counts)
    slots: list[int | None] = [None] * total
    singles = sorted((i for i, c in enumerate(counts) if c % 2), key=lambda i: (counts[i], i))
    start = (total - len(singles)) // 2
    middle = sorted(range(start, start + len(singles)), key=lambda s: (abs(s - (total - 1) / 2), s))
    for slot, device in zip(middle, singles):
        slots[slot] = device

    # each device's pairs spread evenly over the mirrored slot pairs
    pairs = [c // 2 for c in counts]
    places = sum(pairs)
    wanted = sorted(((k + 0.5) * places / p, i) for i, p in enumerate(pairs) for k in range(p))
    for step, (_, device) in enumerate(wanted):
        slots[start - 1 - step] = device
        slots[start + len(singles) + step] = device
    return [s for s in slots if s is not None]


def centroid(counts: list[int], argument: str = "ratio") -> tuple[list[int], int | None]:
    """A common-centroid order of two-finger units, and the device split over both row ends.

    One odd count sits in the middle. A second odd count has one unit split
    into two half units, one finger at each end of the row with its drain on
    the row's end, which leaves its other units even. Three or more odd counts
    have no common centroid in one row.
    """
    odd = [i for i, c in enumerate(counts) if c % 2]
    ends = None
    if len(odd) > 1:
        ends = odd[0]
        counts = [c - (i == ends) for i, c in enumerate(counts)]
        odd = odd[1:]
    if len(odd) > 1:
        listed = ":".join(str(c + (i == ends)) for i, c in enumerate(counts))
        raise QuantityError(argument, f"{listed} units hold {len(odd) + 1} odd counts, which cannot share one "
                                      f"centroid in a row (make all but two of them even)")
    return interleave(counts), ends


class RowPrimitive(Primitive):
    """A primitive drawn as one MosRow, which its _row(device, w, l, name) builds."""

    @property
    def row(self) -> MosRow:
        return self._row(self.device, self.w, self.l, self.name)

    def devices(self):
        return self.row.devices()

    def drawing(self):
        return self.row.drawing()

def unit_row(order: list[int], source: str, drains: list[str], gates: list[str], dummies: bool = True,
             ends: int | None = None):
    """Diffusions and gates for two-finger units in the given order of devices.

    Unit of device d is source, gate d, drain d, gate d, source, and
    neighbouring units share their source. With dummies, a finger tied to
    the source closes each end. A device given as `ends` has one finger at
    each end of the row, with its drain outermost, and the dummies then
    stand on islands of their own so that they stay on the source.
    """
    inner, fingers = [source], []
    for device in order:
        fingers += [gates[device], gates[device]]
        inner += [drains[device], source]
    if ends is not None:
        fingers = [gates[ends], *fingers, gates[ends]]
        inner = [drains[ends], *inner, drains[ends]]
    if not dummies:
        return inner, fingers
    if ends is None:
        return [source, *inner, source], [source, *fingers, source]
    return [source, source, *inner, source, source], [source, None, *fingers, None, source]
