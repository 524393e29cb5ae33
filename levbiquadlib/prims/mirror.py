"""Current mirror on one row, its units interleaved about a common centroid."""

from __future__ import annotations

from dataclasses import dataclass

from ..units import QuantityError, ratio
from .base import cell_name, net_name, tag
from .mos import MosRow, RowPrimitive, centroid, unit_row


@dataclass(frozen=True)
class Mirror(RowPrimitive):
    """Devices sized by `ratio` in two-finger units of width w, sharing gate and source.

    w is the finger width and l the gate length, both in um; `ratio` counts
    two-finger units, so "2:4" gives the reference 4 fingers and the output 8.

    Entry 0 is the reference, whose drain is the gate net when `diode` is
    set. The units share one centroid, so at most two entries of the ratio
    may be odd. `drains` names one drain net per entry (by default D0, D1 and so
    on, with the gate net for a diode reference). A dummy tied to the source
    closes each end.
    """

    device: str
    w: float
    l: float
    ratio: str = "1:1"
    diode: bool = True
    gate: str = "G"
    source: str = "S"
    drains: tuple[str, ...] | None = None
    body: str = "B"
    name: str | None = None

    def __post_init__(self):
        set_ = object.__setattr__
        parts = ratio(self.ratio, "ratio")
        if sum(parts) > 32:
            raise QuantityError("ratio", f"{sum(parts)} units is over the 32 that one row takes")
        set_(self, "ratio", ":".join(str(p) for p in parts))
        gate = net_name(self.gate, "gate")
        source = net_name(self.source, "source")
        net_name(self.body, "body")
        if not isinstance(self.diode, bool):
            raise QuantityError("diode", f"{self.diode!r} is not true or false")
        if self.drains is None:
            drains = tuple(gate if (i == 0 and self.diode) else f"D{i}" for i in range(len(parts)))
        elif isinstance(self.drains, (list, tuple)):
            drains = tuple(net_name(d, "drains") for d in self.drains)
        else:
            raise QuantityError("drains", f"a list of net names is needed, not {self.drains!r}")
        if len(drains) != len(parts):
            raise QuantityError("drains", f"{len(drains)} drains for {len(parts)} ratio entries")
        if self.diode and drains[0] != gate:
            raise QuantityError("drains", f"the reference drain of a diode mirror is the gate net {gate}")
        if len(set(drains)) != len(drains) or source in drains or (not self.diode and gate in drains):
            raise QuantityError("drains", "every drain needs a net of its own, apart from gate and source")
        set_(self, "drains", drains)
        row = self._row(self.device, self.w, self.l, "mirror")
        set_(self, "device", row.device)
        set_(self, "w", row.w)
        set_(self, "l", row.l)
        name = self.name or f"mirror_{row.device}_w{tag(row.w)}_l{tag(row.l)}_r{self.ratio.replace(':', '_')}"
        set_(self, "name", cell_name(name))

    @property
    def units(self) -> tuple[int, ...]:
        return tuple(int(p) for p in self.ratio.split(":"))

    @property
    def ports(self) -> tuple[str, ...]:
        outputs = tuple(d for d in self.drains if d != self.gate)
        return tuple(dict.fromkeys((self.gate, self.source, *outputs, self.body)))

    def _row(self, device, w, l, name) -> MosRow:
        order, ends = centroid(list(self.units))
        diffusions, gates = unit_row(order, self.source, list(self.drains), [self.gate] * len(self.drains), ends=ends)
        return MosRow(device, w, l, diffusions, gates, self.body, name=name, order=self.ports)
