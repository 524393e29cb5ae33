import gdstk
import pytest

from levbiquadlib import tech
from levbiquadlib.geometry import Box, Drawing, Track, cut_array, fit, label, on_grid, rect, snap, snap_up


def shapes(cell, layer):
    number, datatype = tech.LAYERS[layer]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def test_snap_to_grid():
    assert snap(0.1234) == 0.125
    assert snap_up(0.281) == 0.285
    assert on_grid(0.355) and not on_grid(0.3551)


def test_rect_refuses_off_grid():
    cell = gdstk.Cell("c")
    with pytest.raises(ValueError):
        rect(cell, "met1", Box(0, 0, 0.1234, 1))


def test_fit_centres_on_grid():
    count, offset = fit(1.0, tech.LICON, tech.LICON_SPACE)
    assert count == 3
    assert on_grid(offset) and offset >= 0
    assert fit(0.16, tech.LICON, tech.LICON_SPACE) == (0, 0.0)


def test_cut_array_keeps_spacing_and_region():
    cell = gdstk.Cell("c")
    region = Box(0.06, 0.06, 0.23, 1.94)
    cuts = cut_array(cell, "licon1", region, tech.LICON, tech.LICON_SPACE)
    assert len(cuts) == 6
    ys = sorted(c.y0 for c in cuts)
    assert all(round(b - a - tech.LICON, 3) >= tech.LICON_SPACE for a, b in zip(ys, ys[1:]))
    assert all(region.x0 <= c.x0 and c.x1 <= region.x1 and region.y0 <= c.y0 and c.y1 <= region.y1 for c in cuts)
    assert len(shapes(cell, "licon1")) == 6


def test_cut_array_with_no_room_fails():
    with pytest.raises(ValueError):
        cut_array(gdstk.Cell("c"), "mcon", Box(0, 0, 0.1, 1), tech.MCON, tech.MCON_SPACE)


def test_label_puts_text_and_pin():
    cell = gdstk.Cell("c")
    box = Box(0, 0, 2, 0.3)
    rect(cell, "met2", box)
    label(cell, "met2", "OUT", box)
    (text,) = cell.labels
    assert (text.text, text.layer, text.texttype) == ("OUT", 69, 5)
    assert [(p.layer, p.datatype) for p in cell.polygons] == [(69, 20), (69, 16)]


def test_drawing_moves_to_origin_with_its_tracks():
    cell = gdstk.Cell("c")
    drawing = Drawing(cell, ("A",))
    track = Track(1.0, -1.0, 3.0, "met2", 0.3)
    rect(cell, "met2", track.box)
    drawing.add_track("A", track)
    drawing.label_ports()
    drawing.to_origin()
    assert drawing.bbox == Box(0, 0, 4.0, 0.3)
    assert drawing.tracks["A"][0] == Track(0.15, 0.0, 4.0, "met2", 0.3)
    assert cell.labels[0].origin == (2.0, 0.15)
