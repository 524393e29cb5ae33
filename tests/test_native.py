import hashlib

import gdstk
import pytest

from levbiquadlib import tech
from levbiquadlib.prims.mirror import Mirror
from levbiquadlib.prims.mos import MosRow
from levbiquadlib.prims.pair import Pair, SplitPair
from levbiquadlib.prims.ring import Guarded
from levbiquadlib.prims.stack import Stack, StackRow
from levbiquadlib.units import QuantityError

NVT = "nfet_03v3_nvt"


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == tech.LAYERS[layer]]


def outside(cell, inner, outer, grow=0.0):
    """What of layer `inner` is not covered by layer `outer` shrunk by `grow`."""
    cover = gdstk.offset(shapes(cell, outer), -grow) if grow else shapes(cell, outer)
    return gdstk.boolean(shapes(cell, inner), cover, "not")


def gates(cell):
    return gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")


# bad input names its argument

@pytest.mark.parametrize("build, argument", [
    (lambda: SplitPair(NVT, 6, 0.45), "l"),
    (lambda: SplitPair(NVT, 6, 0.95), "l"),
    (lambda: SplitPair(NVT, 0.41, 0.6), "w"),
    (lambda: MosRow(NVT, 1, 0.15, ["S", "D"], ["G"], "VSS"), "l"),
    (lambda: SplitPair(NVT, 6, 0.9, 4, source_a="S", source_b="S"), "source_b"),
    (lambda: SplitPair(NVT, 6, 0.9, 4, source_b="DA"), "source_b"),
    (lambda: SplitPair(NVT, 6, 0.9, 4, body="SA"), "body"),
    (lambda: SplitPair(NVT, 6, 0.9, 3), "fingers"),
    (lambda: SplitPair(NVT, 6, 0.9, 0), "fingers"),
    (lambda: SplitPair(NVT, 6, 0.9, style="spiral"), "style"),
    (lambda: SplitPair("nfet_03v3", 6, 0.9), "device"),
    (lambda: MosRow(NVT, 1, 0.5, ["S", "D", "S"], ["G", None], "VSS"), "gates"),
    (lambda: MosRow(NVT, 1, 0.5, ["S", "D", "S", "D"], ["G", None, None], "VSS"), "gates"),
])
def test_bad_input_names_the_argument(build, argument):
    with pytest.raises(QuantityError) as caught:
        build()
    assert caught.value.argument == argument


def test_sizes_at_the_model_limits_pass():
    assert SplitPair(NVT, 0.42, 0.5).w == 0.42
    assert SplitPair(NVT, "4u", "0.9u").l == 0.9


def test_bad_input_writes_nothing(tmp_path):
    with pytest.raises(QuantityError):
        SplitPair(NVT, 6, 0.9, 4, source_a="S", source_b="S").write(tmp_path)
    assert list(tmp_path.iterdir()) == []


# netlists

def test_spice_has_one_line_per_finger():
    pair = SplitPair(NVT, 6, 0.9, 4, body="VSS")
    lines = [line for line in pair.spice().splitlines() if line.startswith("XM")]
    assert len(lines) == 2 * 4 + 2
    assert all(line.endswith("sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9") for line in lines)
    assert not any(" m=" in line or "nf=" in line for line in lines)
    assert pair.spice().splitlines()[1] == f".subckt {pair.name} DA DB GA GB SA SB VSS"


def test_each_device_keeps_its_own_source():
    devices = SplitPair(NVT, 6, 0.9, 4, body="VSS").devices()
    terminals = {gate: set() for _, gate, _, _, _, _, _ in devices}
    for drain, gate, source, *_ in devices:
        terminals[gate] |= {drain, source}
    assert terminals == {"GA": {"SA", "DA"}, "GB": {"SB", "DB"}, "VSS": {"VSS"}}


# arrangement

@pytest.mark.parametrize("style", ["centroid", "interdigitated"])
def test_no_island_holds_both_sources(style):
    row = SplitPair(NVT, 6, 0.9, 8, style=style).row
    islands, current = [], {row.diffusions[0]}
    for index, gate in enumerate(row.gates):
        if gate is None:
            islands.append(current)
            current = set()
        current.add(row.diffusions[index + 1])
    islands.append(current)
    assert islands[0] == islands[-1] == {"B"}
    assert all(not {"SA", "SB"} <= island for island in islands)
    assert len(islands) == 8 // 2 * 2 + 2


def test_centroids_coincide_with_dummies_at_the_ends():
    row = SplitPair(NVT, 6, 0.9, 8).row
    places = {net: [i for i, gate in enumerate(row.gates) if gate == net] for net in ("GA", "GB")}
    assert sum(places["GA"]) / 8 == sum(places["GB"]) / 8
    assert row.gates[0] == row.gates[-1] == "B"
    assert row.gates[1] is None and row.gates[-2] is None


def test_islands_keep_the_diffusion_space_of_their_oxide():
    for device, space in ((NVT, tech.HVDIFF_SPACE), ("nfet_01v8_lvt", tech.DIFF_SPACE)):
        islands = MosRow(device, 1, 0.5, ["S", "D", "S", "S", "D", "S"], ["G", "G", None, "G", "G"], "VSS").islands
        assert len(islands) == 2
        assert round(islands[1].x0 - islands[0].x1, 3) == space


# layout

def test_native_row_carries_its_markers_over_every_gate():
    cell = SplitPair(NVT, 6, 0.9, 4).layout()
    assert len(gates(cell)) == 10
    for layer in ("hvi", "lvid", "lvtn"):
        assert shapes(cell, layer)
        assert outside(cell, "diff", layer) == []
    assert outside(cell, "diff", "hvi", tech.HVI_ENCL_DIFFTAP) == []
    assert outside(cell, "poly", "hvi") == []
    assert [p for p in gdstk.boolean(gates(cell), gdstk.offset(shapes(cell, "lvtn"), -tech.LVTN_ENCL_GATE), "not")] == []


def test_native_pair_keeps_every_net_on_a_track(tmp_path):
    pair = SplitPair(NVT, 6, 0.9, 4, body="VSS")
    drawing = pair.drawing()
    spans = {(t.x0, t.x1) for tracks in drawing.tracks.values() for t in tracks}
    assert len(spans) == 1
    assert {text.text for text in drawing.cell.labels} == set(pair.ports)
    written = pair.write(tmp_path)
    assert "PIN SB" in written[".lef"].read_text()


def thin_rows():
    return {
        "nfet_01v8 row": MosRow("nfet_01v8", 0.42, 0.15, ["S", "D", "S"], ["G", "G"], "VSS"),
        "nfet_01v8_lvt row": MosRow("nfet_01v8_lvt", 2, 0.5, ["VSS", "OUT", "VSS", "OUT", "VSS"], ["G"] * 4, "VSS"),
        "pfet_01v8_lvt pair": Pair("pfet_01v8_lvt", 2, 0.35, 4, body="VDD"),
        "nfet_01v8_lvt mirror": Guarded(Mirror("nfet_01v8_lvt", 1, 0.5, "1:1:2", source="VSS", body="VSS")),
        "nfet_01v8_lvt stack": StackRow("nfet_01v8_lvt", 0.5, 0.35, [Stack("a", "m", "X", 2)], w_cascode=1),
        "pfet_01v8 row": MosRow("pfet_01v8", 1, 0.15, ["A", "VDD", "A"], ["A", "B"], "VDD"),
    }


def digest(primitive):
    cell = primitive.drawing().cell
    polygons = sorted((p.layer, p.datatype, tuple((round(x, 4), round(y, 4)) for x, y in p.points))
                      for p in cell.polygons)
    texts = sorted((t.text, t.layer, t.texttype, round(t.origin[0], 4), round(t.origin[1], 4)) for t in cell.labels)
    netlist = primitive.spice().split("\n", 1)[1]  # the header line names the generator
    return hashlib.sha256(repr((polygons, texts, netlist)).encode()).hexdigest()[:16]


# Digests of the 1.8 V rows as they were drawn before the native device came in. The
# 1:1:2 mirror has since been redrawn with one unit split over the row's ends, so that
# its three devices share a centroid.
@pytest.mark.parametrize("name, expected", [
    ("nfet_01v8 row", "68f040b1ca5dbc05"),
    ("nfet_01v8_lvt row", "72ca354480acdde5"),
    ("pfet_01v8_lvt pair", "d4bbfe1a797bdf91"),
    ("nfet_01v8_lvt mirror", "a694bb79cc64f2e2"),
    ("nfet_01v8_lvt stack", "717e29a9309448d7"),
    ("pfet_01v8 row", "737c781f20b010d4"),
])
def test_thin_oxide_rows_are_unchanged(name, expected):
    row = thin_rows()[name]
    assert digest(row) == expected
    layers = {(p.layer, p.datatype) for p in row.layout().polygons}
    assert tech.LAYERS["hvi"] not in layers and tech.LAYERS["lvid"] not in layers
