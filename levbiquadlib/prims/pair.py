"""Differential pair on one row of two-finger units."""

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
