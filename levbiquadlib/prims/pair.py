"""Differential pairs on one row of two-finger units."""

from __future__ import annotations

from dataclasses import dataclass

from ..units import QuantityError, count
from .base import cell_name, net_name, tag
from .mos import MosRow, RowPrimitive, centroid, unit_row

STYLES = ("centroid", "interdigitated")


def _check_fingers_and_style(pair) -> None:
    fingers = count(pair.fingers, "fingers", lo=2, hi=64)
    if fingers % 2:
        raise QuantityError("fingers", f"{fingers} is odd; fingers come in pairs around a drain")
    object.__setattr__(pair, "fingers", fingers)
    if pair.style not in STYLES:
        raise QuantityError("style", f"unknown style {pair.style!r} (one of {', '.join(STYLES)})")


def _finish(pair, row, prefix: str) -> None:
    for field in ("device", "w", "l"):
        object.__setattr__(pair, field, getattr(row, field))
    name = pair.name or f"{prefix}_{row.device}_w{tag(row.w)}_l{tag(row.l)}_m{pair.fingers}"
    object.__setattr__(pair, "name", cell_name(name))


def _units(fingers: int, style: str) -> tuple[list[int], int | None]:
    """The A (0) and B (1) units in drawing order, two fingers a unit, and the device split over the ends."""
    units = fingers // 2
    if style == "centroid":
        return centroid([units, units], "fingers")
    return [i % 2 for i in range(2 * units)], None


@dataclass(frozen=True)
class Pair(RowPrimitive):
    """Devices A and B with a common source, `fingers` fingers of width w a side.

    w is the finger width and l the gate length, both in um (a number, or a
    string such as "0.5u"); device is a name of tech.DEVICES. Fingers come in
    units of two around a drain, so `fingers` is even. The
    centroid style mirrors the units about the middle (ABBA for two units a
    side), the interdigitated one alternates them. With an odd number of
    units a side, one unit of A is split into a finger at each end of the
    row. A dummy tied to the common source closes each end.
    """

    device: str
    w: float
    l: float
    fingers: int = 2
    style: str = "centroid"
    gate_a: str = "GA"
    gate_b: str = "GB"
    drain_a: str = "DA"
    drain_b: str = "DB"
    source: str = "S"
    body: str = "B"
    name: str | None = None

    def __post_init__(self):
        _check_fingers_and_style(self)
        nets = {}
        for field in ("gate_a", "gate_b", "drain_a", "drain_b", "source", "body"):
            nets[field] = net_name(getattr(self, field), field)
        if len(set(nets[f] for f in ("gate_a", "gate_b", "drain_a", "drain_b", "source"))) < 5:
            raise QuantityError("source", "the gates, drains and source must be five different nets")
        _finish(self, self._row(self.device, self.w, self.l, "pair"), "pair")

    def _units(self) -> tuple[list[int], int | None]:
        return _units(self.fingers, self.style)

    def _row(self, device, w, l, name) -> MosRow:
        order, ends = self._units()
        diffusions, gates = unit_row(order, self.source, [self.drain_a, self.drain_b],
                                     [self.gate_a, self.gate_b], ends=ends)
        return MosRow(device, w, l, diffusions, gates, self.body, name=name, order=self.ports)

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((self.drain_a, self.drain_b, self.gate_a, self.gate_b, self.source, self.body)))


@dataclass(frozen=True)
class SplitPair(RowPrimitive):
    """Devices A and B with a source each, for a pair degenerated between its sources.

    Every two-finger unit (source, gate, drain, gate, source) stands on a
    diffusion island of its own, so each finger sees the same diffusion
    ends and the same poly neighbours, and a unit of A never shares a source
    with a unit of B. The units go in the same orders as in Pair. A
    one-finger dummy island on the body closes each end.
    """

    device: str
    w: float
    l: float
    fingers: int = 4
    style: str = "centroid"
    gate_a: str = "GA"
    gate_b: str = "GB"
    drain_a: str = "DA"
    drain_b: str = "DB"
    source_a: str = "SA"
    source_b: str = "SB"
    body: str = "B"
    name: str | None = None

    def __post_init__(self):
        _check_fingers_and_style(self)
        fields = ("gate_a", "gate_b", "drain_a", "drain_b", "source_a", "source_b", "body")
        seen: dict[str, str] = {}
        for field in fields:
            net = net_name(getattr(self, field), field)
            if field == "source_b" and seen.get(net) == "source_a":
                raise QuantityError(field, f"both sources are {net}; a pair with a common source is a Pair")
            if net in seen:
                raise QuantityError(field, f"{net} is already {seen[net]}; the pair needs seven different nets")
            seen[net] = field
        _finish(self, self._row(self.device, self.w, self.l, "split_pair"), "splitpair")

    def _units(self) -> list[int]:
        order, ends = _units(self.fingers, self.style)
        if ends is not None:
            raise QuantityError("fingers", f"{self.fingers} fingers a side make an odd number of units, which "
                                           f"a pair on islands cannot centre (use a multiple of 4)")
        return order

    def _row(self, device, w, l, name) -> MosRow:
        sources, drains, gates = (self.source_a, self.source_b), (self.drain_a, self.drain_b), (self.gate_a, self.gate_b)
        diffusions, fingers = [self.body, self.body], [self.body]
        for unit in self._units():
            fingers += [None, gates[unit], gates[unit]]
            diffusions += [sources[unit], drains[unit], sources[unit]]
        fingers += [None, self.body]
        diffusions += [self.body, self.body]
        return MosRow(device, w, l, diffusions, fingers, self.body, name=name, order=self.ports)

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.drain_a, self.drain_b, self.gate_a, self.gate_b, self.source_a, self.source_b, self.body)
