import gdstk
import pytest

from levbiquadlib import tech
from levbiquadlib.prims.mirror import Mirror
from levbiquadlib.prims.mos import MosRow, interleave
from levbiquadlib.prims.pair import Pair
from levbiquadlib.prims.ring import GuardRing, Guarded
from levbiquadlib.units import QuantityError


def centroid(fingers, net):
    places = [i for i, gate in enumerate(fingers) if gate == net]
    return sum(places) / len(places)


# bad input names its argument

@pytest.mark.parametrize("build, argument", [
    (lambda: Pair("nfet_01v8_hvt", 1, 0.5), "device"),
    (lambda: Pair("nfet_01v8_lvt", 0.41, 0.5), "w"),
    (lambda: Pair("pfet_01v8_lvt", 1, 0.34), "l"),
    (lambda: Pair("pfet_01v8_lvt", "4x", 0.35), "w"),
    (lambda: Pair("pfet_01v8_lvt", None, 0.35), "w"),
    (lambda: Pair("pfet_01v8_lvt", 1, 0.3501), "l"),
    (lambda: Pair("pfet_01v8_lvt", 1, 0.35, fingers=3), "fingers"),
    (lambda: Pair("pfet_01v8_lvt", 1, 0.35, style="spiral"), "style"),
    (lambda: Mirror("nfet_01v8_lvt", 1, 0.5, "1:1.5"), "ratio"),
    (lambda: Mirror("nfet_01v8_lvt", 1, 0.5, "4"), "ratio"),
    (lambda: Mirror("nfet_01v8_lvt", 1, 0.5, "1:1", drains=("X", "Y")), "drains"),
    (lambda: MosRow("nfet_01v8", 1, 0.15, ["A", "B"], ["G", "H"], "B"), "diffusions"),
    (lambda: MosRow("nfet_01v8", 1, 0.15, ["A", "B"], ["G"], "B", name="a b"), "name"),
    (lambda: GuardRing("xtap", "VSS", (0, 0, 1, 1)), "tap"),
    (lambda: GuardRing("ptap", "VSS", (0, 0, -1, 1)), "box"),
])
def test_bad_input_names_the_argument(build, argument):
    with pytest.raises(QuantityError) as caught:
        build()
    assert caught.value.argument == argument


def test_sizes_at_the_model_limits_pass():
    assert Pair("nfet_01v8_lvt", 0.42, 0.15).w == 0.42
    assert Pair("pfet_01v8_lvt", "0.42u", "350n").l == 0.35


def test_bad_input_writes_nothing(tmp_path):
    with pytest.raises(QuantityError):
        Mirror("nfet_01v8_lvt", 0.41, 0.5, "1:1").write(tmp_path)
    assert list(tmp_path.iterdir()) == []


# netlists

def test_spice_has_one_line_per_finger():
    pair = Pair("pfet_01v8_lvt", 2, 0.35, 4, body="VDD")
    lines = [line for line in pair.spice().splitlines() if line.startswith("XM")]
    assert len(lines) == 2 * 4 + 2
    assert all(line.endswith("sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35") for line in lines)
    assert not any(" m=" in line or "nf=" in line for line in lines)
    assert pair.spice().splitlines()[1] == f".subckt {pair.name} DA DB GA GB S VDD"


# arrangement

def test_pair_centroids_coincide_with_dummies_at_the_ends():
    row = Pair("pfet_01v8_lvt", 2, 0.35, 4).row
    assert row.gates[0] == row.gates[-1] == "S"
    assert row.diffusions[:2] == ("S", "S") and row.diffusions[-2:] == ("S", "S")
    assert centroid(row.gates, "GA") == centroid(row.gates, "GB")
    assert row.gates.count("GA") == row.gates.count("GB") == 4


@pytest.mark.parametrize("counts", [[2, 1, 4], [2, 2, 8], [4, 4]])
def test_interleave_centres_every_even_or_single_odd_device(counts):
    order = interleave(counts)
    middle = (len(order) - 1) / 2
    for device, units in enumerate(counts):
        assert sum(i for i, d in enumerate(order) if d == device) / units == middle


def test_mirror_units_follow_the_ratio():
    mirror = Mirror("nfet_01v8_lvt", 1, 0.5, "1:1:2", source="VSS", body="VSS")
    drains = [d for d, _, s, _, _, _, _ in mirror.devices() if d != s]
    sources = [s for d, _, s, _, _, _, _ in mirror.devices() if d != s]
    nets = drains + sources
    assert [nets.count(n) for n in ("G", "D1", "D2")] == [2, 2, 4]
    assert mirror.ports == ("G", "VSS", "D1", "D2")


# layout

def test_every_net_has_a_track_across_the_row():
    drawing = Guarded(Pair("pfet_01v8_lvt", 2, 0.35, 4, body="VDD")).drawing()
    box = drawing.bbox
    assert box.x0 == 0 and box.y0 == 0
    spans = {(t.x0, t.x1) for net in ("DA", "DB", "GA", "GB", "S") for t in drawing.tracks[net]}
    assert len(spans) == 1
    assert all(t.layer == "met2" for tracks in drawing.tracks.values() for t in tracks)
    assert len(drawing.tracks["VDD"]) == 2
    assert {text.text for text in drawing.cell.labels} == {"DA", "DB", "GA", "GB", "S", "VDD"}


def test_lvt_rows_carry_lvtn_and_pmos_rows_nwell():
    cell = MosRow("pfet_01v8_lvt", 1, 0.35, ["A", "B"], ["G"], "VDD").layout()
    layers = {(p.layer, p.datatype) for p in cell.polygons}
    assert {tech.LAYERS["lvtn"], tech.LAYERS["nwell"], tech.LAYERS["psdm"], tech.LAYERS["npc"]} <= layers
    assert tech.LAYERS["nsdm"] not in layers


def test_write_gives_three_views(tmp_path):
    ring = Guarded(Mirror("nfet_01v8_lvt", 1, 0.5, "1:1:2", source="VSS", body="VSS"))
    written = ring.write(tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(f"{ring.name}{s}" for s in (".gds", ".lef", ".spice"))
    assert written[".gds"].exists()
    library = gdstk.read_gds(str(written[".gds"]))
    assert library.top_level()[0].name == ring.name
    lef = written[".lef"].read_text()
    assert f"MACRO {ring.name}" in lef and "CLASS BLOCK" in lef and "PIN VSS" in lef and "USE GROUND" in lef


def test_ring_alone_is_closed_and_has_no_devices():
    ring = GuardRing("ntap", "VDD", (0, 0, 4, 2))
    assert ring.spice().splitlines()[1:3] == [f".subckt {ring.name} VDD", ".ends"]
    cell = ring.layout()
    taps = [p for p in cell.polygons if (p.layer, p.datatype) == tech.LAYERS["tap"]]
    region = gdstk.boolean(taps, [], "or")
    assert len(region) == 1 and len(taps) == 4
    assert any((p.layer, p.datatype) == tech.LAYERS["nwell"] for p in cell.polygons)


# common centroid

def finger_centres(row):
    """x of each finger's middle by device (gate, diffusions), dummies left out."""
    centres = {}
    for index, gate in enumerate(row.gates):
        if gate is None:
            continue
        nets = tuple(sorted({row.diffusions[index], row.diffusions[index + 1]}))
        if nets == (gate,):
            continue
        centres.setdefault((gate, nets), []).append(row.gate_x(index) + row.l / 2)
    return centres


@pytest.mark.parametrize("ratio", ["1:1", "2:1:1", "10:7:5", "1:2", "3:3", "1:1:2"])
def test_mirror_units_share_one_centroid(ratio):
    row = Mirror("nfet_01v8_lvt", 1, 0.5, ratio, source="VSS", body="VSS").row
    centres = finger_centres(row)
    means = [sum(xs) / len(xs) for xs in centres.values()]
    assert len(means) == len(ratio.split(":"))
    assert max(means) - min(means) < 1e-6
    counts = sorted(len(xs) for xs in centres.values())
    assert counts == sorted(2 * int(part) for part in ratio.split(":"))


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_pair_units_share_one_centroid(fingers):
    row = Pair("nfet_01v8_lvt", 1, 0.5, fingers).row
    means = [sum(xs) / len(xs) for xs in finger_centres(row).values()]
    assert len(means) == 2 and abs(means[0] - means[1]) < 1e-6


def test_split_end_units_keep_their_dummies_on_the_source():
    row = Mirror("nfet_01v8_lvt", 1, 0.5, "1:1", source="VSS", body="VSS").row
    assert row.gates[0] == row.gates[-1] == "VSS"
    assert row.gates[1] is None and row.gates[-2] is None
    assert row.diffusions[2] == row.diffusions[-3] == "G"


@pytest.mark.parametrize("ratio", ["1:1:1", "1:7:7:2:1"])
def test_three_odd_counts_are_refused(ratio):
    with pytest.raises(QuantityError) as caught:
        Mirror("nfet_01v8_lvt", 1, 0.5, ratio)
    assert caught.value.argument == "ratio"
