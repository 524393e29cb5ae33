"""Rectangles, cut arrays, labels and pins on gdstk, in um on the 5 nm grid."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import NamedTuple

import gdstk

from . import tech

_DIGITS = 6


def snap(value: float) -> float:
    return round(round(value / tech.GRID) * tech.GRID, _DIGITS)


def snap_up(value: float) -> float:
    return round(math.ceil(round(value / tech.GRID, 6)) * tech.GRID, _DIGITS)


def snap_down(value: float) -> float:
    return round(math.floor(round(value / tech.GRID, 6)) * tech.GRID, _DIGITS)


def on_grid(value: float) -> bool:
    return abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


class Box(NamedTuple):
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, _DIGITS)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, _DIGITS)

    @property
    def center(self) -> tuple[float, float]:
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(*(round(v, _DIGITS) for v in (self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)))

    def shift(self, dx: float, dy: float) -> "Box":
        return Box(*(round(v, _DIGITS) for v in (self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)))

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @classmethod
    def around(cls, x: float, y: float, width: float, height: float | None = None) -> "Box":
        height = width if height is None else height
        return cls(*(round(v, _DIGITS) for v in (x - width / 2, y - height / 2, x + width / 2, y + height / 2)))


def rect(cell: gdstk.Cell, layer: str, box: Box) -> Box:
    number, datatype = tech.LAYERS[layer]
    for value in box:
        if not on_grid(value):
            raise ValueError(f"{layer} edge {value} is off the {tech.GRID} um grid")
    if box.x1 <= box.x0 or box.y1 <= box.y0:
        raise ValueError(f"empty {layer} rectangle {box}")
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    return box


def fit(length: float, size: float, space: float) -> tuple[int, float]:
    """How many cuts of `size` fit in `length`, and the offset that centres them on the grid."""
    count = int(math.floor((length + space) / (size + space) + 1e-9))
    if count < 1:
        return 0, 0.0
    used = count * size + (count - 1) * space
    return count, snap_down((length - used) / 2)


def cut_array(cell: gdstk.Cell, layer: str, region: Box, size: float, space: float) -> list[Box]:
    """Fill `region` (already shrunk by the enclosure) with square cuts, centred on the grid."""
    nx, ox = fit(region.width, size, space)
    ny, oy = fit(region.height, size, space)
    if nx < 1 or ny < 1:
        raise ValueError(f"no {layer} cut fits in {region}")
    cuts = []
    for i in range(nx):
        for j in range(ny):
            x = round(region.x0 + ox + i * (size + space), _DIGITS)
            y = round(region.y0 + oy + j * (size + space), _DIGITS)
            cuts.append(rect(cell, layer, Box(x, y, round(x + size, _DIGITS), round(y + size, _DIGITS))))
    return cuts


def via_at(cell: gdstk.Cell, x: float, y: float) -> Box:
    """One via (met1 to met2) centred at x, y; the metals around it are the caller's."""
    return rect(cell, "via", Box.around(snap(x), snap(y), tech.VIA))


def via2_at(cell: gdstk.Cell, x: float, y: float) -> Box:
    return rect(cell, "via2", Box.around(snap(x), snap(y), tech.VIA2))


def label(cell: gdstk.Cell, metal: str, text: str, box: Box, pin: bool = True) -> None:
    """A text label on the metal's label purpose, at the box centre, and a pin rectangle under it."""
    number, purpose = tech.label_layer(metal)
    x, y = box.center
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=purpose))
    if pin:
        pin_number, pin_purpose = tech.pin_layer(metal)
        cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=pin_number, datatype=pin_purpose))


class Track(NamedTuple):
    """A horizontal wire of one net that a block can land on at any x."""

    y: float
    x0: float
    x1: float
    layer: str
    width: float

    @property
    def box(self) -> Box:
        half = self.width / 2
        return Box(self.x0, round(self.y - half, _DIGITS), self.x1, round(self.y + half, _DIGITS))

    def shift(self, dx: float, dy: float) -> "Track":
        return Track(round(self.y + dy, _DIGITS), round(self.x0 + dx, _DIGITS), round(self.x1 + dx, _DIGITS),
                     self.layer, self.width)


@dataclass
class Drawing:
    """A drawn cell with what a block needs to reach it.

    `tracks` maps each net to its horizontal met2 tracks, `pins` holds the
    labelled shapes of each port, and `ports` gives the port order.
    """

    cell: gdstk.Cell
    ports: tuple[str, ...]
    tracks: dict[str, tuple[Track, ...]] = field(default_factory=dict)
    pins: dict[str, list[tuple[str, Box]]] = field(default_factory=dict)
    uses: dict[str, str] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.cell.name

    @property
    def bbox(self) -> Box:
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return Box(snap(x0), snap(y0), snap(x1), snap(y1))

    def add_track(self, net: str, track: Track) -> None:
        self.tracks[net] = self.tracks.get(net, ()) + (track,)

    def add_pin(self, net: str, layer: str, box: Box) -> None:
        self.pins.setdefault(net, []).append((layer, box))

    def label_ports(self) -> None:
        """Label every port on its first track, and record every track of the port as its pin."""
        for net in self.ports:
            for index, track in enumerate(self.tracks.get(net, ())):
                self.add_pin(net, track.layer, track.box)
                if index == 0:
                    label(self.cell, track.layer, net, track.box)

    def translate(self, dx: float, dy: float) -> None:
        dx, dy = snap(dx), snap(dy)
        for polygon in self.cell.polygons:
            polygon.translate(dx, dy)
        for text in self.cell.labels:
            x, y = text.origin
            text.origin = (round(x + dx, _DIGITS), round(y + dy, _DIGITS))
        self.tracks = {net: tuple(t.shift(dx, dy) for t in tracks) for net, tracks in self.tracks.items()}
        self.pins = {net: [(layer, box.shift(dx, dy)) for layer, box in shapes] for net, shapes in self.pins.items()}

    def to_origin(self) -> None:
        """Move the cell so that its bounding box starts at (0, 0)."""
        box = self.bbox
        self.translate(-box.x0, -box.y0)

    def merge(self, other: "Drawing", dx: float = 0.0, dy: float = 0.0) -> None:
        """Copy another drawing's shapes, tracks and pins into this one, flat."""
        dx, dy = snap(dx), snap(dy)
        for polygon in other.cell.polygons:
            self.cell.add(polygon.copy().translate(dx, dy))
        for text in other.cell.labels:
            copy = text.copy()
            x, y = copy.origin
            copy.origin = (round(x + dx, _DIGITS), round(y + dy, _DIGITS))
            self.cell.add(copy)
        for net, tracks in other.tracks.items():
            for track in tracks:
                self.add_track(net, track.shift(dx, dy))
        for net, shapes in other.pins.items():
            for layer, box in shapes:
                self.add_pin(net, layer, box.shift(dx, dy))
        for net, use in other.uses.items():
            self.uses.setdefault(net, use)
