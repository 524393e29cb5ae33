"""Differential pairs on one row of two-finger units."""

from __future__ import annotations

from dataclasses import dataclass

from ..units import QuantityError, count
from .base import Primitive, cell_name, net_name, tag
from .mos import MosRow, interleave, unit_row

STYLES = ("centroid", "interdigitated")


@dataclass(frozen=True)
class Pair(Primitive):
    """Devices A and B with a common source, `fingers` fingers of width w a side.

    Fingers come in units of two around a drain, so `fingers` is even. The
    centroid style mirrors the units about the middle (ABBA for two units a
    side), the interdigitated one alternates them. A dummy tied to the
    common source closes each end.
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
        set_ = object.__setattr__
        fingers = count(self.fingers, "fingers", lo=2, hi=64)
        if fingers % 2:
            raise QuantityError("fingers", f"{fingers} is odd; fingers come in pairs around a drain")
        set_(self, "fingers", fingers)
        if self.style not in STYLES:
            raise QuantityError("style", f"unknown style {self.style!r} (one of {', '.join(STYLES)})")
        nets = {}
        for field in ("gate_a", "gate_b", "drain_a", "drain_b", "source", "body"):
            nets[field] = net_name(getattr(self, field), field)
        if len(set(nets[f] for f in ("gate_a", "gate_b", "drain_a", "drain_b", "source"))) < 5:
            raise QuantityError("source", "the gates, drains and source must be five different nets")
        row = self._row(self.device, self.w, self.l, "pair")
        set_(self, "device", row.device)
        set_(self, "w", row.w)
        set_(self, "l", row.l)
        name = self.name or f"pair_{row.device}_w{tag(row.w)}_l{tag(row.l)}_m{fingers}"
        set_(self, "name", cell_name(name))

    def _units(self) -> list[int]:
        units = self.fingers // 2
        if self.style == "centroid":
            return interleave([units, units])
        return [i % 2 for i in range(2 * units)]

    def _row(self, device, w, l, name) -> MosRow:
        diffusions, gates = unit_row(self._units(), self.source, [self.drain_a, self.drain_b],
                                     [self.gate_a, self.gate_b])
        return MosRow(device, w, l, diffusions, gates, self.body, name=name, order=self.ports)

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys((self.drain_a, self.drain_b, self.gate_a, self.gate_b, self.source, self.body)))

    @property
    def row(self) -> MosRow:
        return self._row(self.device, self.w, self.l, self.name)

    def devices(self):
        return self.row.devices()

    def drawing(self):
        return self.row.drawing()


@dataclass(frozen=True)
class SplitPair(Primitive):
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
    fingers: int = 2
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
        set_ = object.__setattr__
        fingers = count(self.fingers, "fingers", lo=2, hi=64)
        if fingers % 2:
            raise QuantityError("fingers", f"{fingers} is odd; fingers come in pairs around a drain")
        set_(self, "fingers", fingers)
        if self.style not in STYLES:
            raise QuantityError("style", f"unknown style {self.style!r} (one of {', '.join(STYLES)})")
        fields = ("gate_a", "gate_b", "drain_a", "drain_b", "source_a", "source_b", "body")
        seen: dict[str, str] = {}
        for field in fields:
            net = net_name(getattr(self, field), field)
            if field == "source_b" and seen.get(net) == "source_a":
                raise QuantityError(field, f"both sources are {net}; a pair with a common source is a Pair")
            if net in seen:
                raise QuantityError(field, f"{net} is already {seen[net]}; the pair needs seven different nets")
            seen[net] = field
        row = self._row(self.device, self.w, self.l, "split_pair")
        set_(self, "device", row.device)
        set_(self, "w", row.w)
        set_(self, "l", row.l)
        name = self.name or f"splitpair_{row.device}_w{tag(row.w)}_l{tag(row.l)}_m{fingers}"
        set_(self, "name", cell_name(name))

    def _units(self) -> list[int]:
        units = self.fingers // 2
        if self.style == "centroid":
            return interleave([units, units])
        return [i % 2 for i in range(2 * units)]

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

    @property
    def row(self) -> MosRow:
        return self._row(self.device, self.w, self.l, self.name)

    def devices(self):
        return self.row.devices()

    def drawing(self):
        return self.row.drawing()
