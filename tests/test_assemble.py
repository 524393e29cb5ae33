import gdstk
import pytest

from levbiquadlib import tech
from levbiquadlib.blocks.assemble import Block, Region
from levbiquadlib.prims.mirror import Mirror
from levbiquadlib.prims.mos import MosRow
from levbiquadlib.prims.pair import Pair
from levbiquadlib.prims.stack import CommonGate, Stack, StackRow
from levbiquadlib.units import QuantityError

P = "pfet_01v8_lvt"
N = "nfet_01v8_lvt"
DDCC_PORTS = ["VDD", "VSS", "IBIAS", "Y1", "Y2", "Y3", "X", "Z"]


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == tech.LAYERS[layer]]


def draft_ddcc():
    """The draft DDCC device list, its X and Z sources on two mirror lines and its sinks on two stack rows."""
    sources = Mirror(P, 2, 1, "2:7:7:2:2", diode=False, gate="IBIAS", source="VDD",
                     drains=("pb", "ta", "tb", "rp", "vnc"), body="VDD", name="p1a")
    outputs = Mirror(P, 2, 1, "10:10", diode=False, gate="IBIAS", source="VDD", drains=("xp", "zp"), body="VDD",
                     name="p1b")
    cascodes = CommonGate(P, 2, 0.5, "vpc", [("pb", "IBIAS", 2), ("xp", "X", 20), ("zp", "Z", 20), ("rp", "rep", 4)],
                          body="VDD", name="p2")
    diode = MosRow(P, 1, 2, ["VDD", "vpc", "VDD", "vpc", "VDD"], ["vpc"] * 4, "VDD", name="p4")
    left = Pair(P, 2, 0.35, 20, gate_a="Y1", gate_b="Y2", drain_a="a", drain_b="b", source="ta", body="VDD")
    right = Pair(P, 2, 0.35, 20, gate_a="Y3", gate_b="X", drain_a="a", drain_b="b", source="tb", body="VDD")

    def stacks(name, entries):
        return StackRow(N, 0.5, 0.35, entries, cascode="vnc", source="VSS", body="VSS", w_cascode=1, name=name)

    nmos = [
        [stacks("n1a", [Stack("a", "xc", "X", 6), Stack("a", "zc", "Z", 4), Stack("a", "rn", "rep", 1)])],
        [stacks("n1b", [Stack("a", "xd", "X", 4), Stack("a", "zd", "Z", 6)])],
        [stacks("n1c", [Stack("b", "b1", "b", 4), Stack("b", "a1", "a", 4)]),
         MosRow(N, 0.42, 6, ["vnc", "VSS", "vpc"], ["vnc", "vnc"], "VSS", name="n2a"),
         MosRow(N, 1, 0.5, ["rep", "a"], ["VDD"], "VSS", name="n2b")],
    ]
    pmos = [[left, right], [cascodes, diode], [sources], [outputs], [outputs]]
    return Block("ddcc_draft", DDCC_PORTS, [Region("psub", "VSS", nmos), Region("nwell", "VDD", pmos)])


def two_lines(ports=("G", "OUT", "VSS")):
    mirror = Mirror(N, 0.5, 0.5, "1:1", gate="G", source="VSS", drains=("G", "D1"), body="VSS")
    row = MosRow(N, 1, 0.5, ["OUT", "VSS", "OUT"], ["G", "G"], "VSS", name="follower")
    return Block("two_lines", list(ports), [Region("psub", "VSS", [[mirror], [row]])])


@pytest.fixture(scope="module")
def ddcc():
    block = draft_ddcc()
    drawing = block.drawing()
    return block, drawing


# bad input names its argument

def _region(**change):
    values = dict(kind="psub", ring_net="VSS", lines=[[MosRow(N, 1, 0.5, ["A", "VSS"], ["G"], "VSS")]])
    values.update(change)
    return Region(**values)


@pytest.mark.parametrize("build, argument", [
    (lambda: Block("b", ["A", "NOPE"], [_region()]), "ports"),
    (lambda: Block("b", ["A", "A"], [_region()]), "ports"),
    (lambda: Block("b", "A", [_region()]), "ports"),
    (lambda: Block("b", ["A"], []), "regions"),
    (lambda: Block("b c", ["A"], [_region()]), "name"),
    (lambda: _region(kind="pwell"), "kind"),
    (lambda: _region(lines=[[]]), "lines"),
    (lambda: _region(lines=[]), "lines"),
    (lambda: _region(kind="nwell", ring_net="VDD"), "lines"),
    (lambda: _region(ring_net="GND"), "lines"),
    (lambda: StackRow(N, 0.41, 0.35, [Stack("a", "m", "X", 1)]), "w"),
    (lambda: StackRow(N, 0.5, 0.35, [Stack("a", "m", "X", 1)], w_cascode=0.75), "w_cascode"),
    (lambda: StackRow(N, 0.5, 0.35, [Stack("a", "m", "X", 0)]), "stacks"),
    (lambda: StackRow(N, 0.5, 0.35, "a m X 1"), "stacks"),
    (lambda: StackRow(N, 0.5, 0.35, [Stack("a", "X", "X", 1)]), "stacks"),
    (lambda: CommonGate(P, 2, 0.34, "vpc", [("s", "d", 2)]), "l"),
    (lambda: CommonGate(P, 2, 0.5, "vpc", [("s", "d", 0)]), "branches"),
    (lambda: CommonGate(P, 2, 0.5, "vpc", [("vpc", "d", 2)]), "branches"),
])
def test_bad_input_names_the_argument(build, argument):
    with pytest.raises(QuantityError) as caught:
        build()
    assert caught.value.argument == argument


def test_sizes_at_the_limits_pass():
    assert StackRow(N, 0.42, 0.15, [Stack("a", "m", "X", 1)], w_cascode=0.84).w_cascode == 0.84
    assert CommonGate(P, 0.42, 0.35, "g", [("s", "d", 1)]).l == 0.35


# rows

def test_stacks_interleave_about_one_centroid_and_share_the_middle_diffusion():
    stacks = [Stack("a", "xc", "X", 4), Stack("a", "zc", "Z", 4), Stack("a", "rn", "rep", 1)]
    row = StackRow(N, 0.5, 0.35, stacks, cascode="vnc", w_cascode=1).row
    units = list(row.diffusions[3::6])
    assert units == [row.diffusions[k] for k in range(5, len(row.diffusions) - 1, 6)]
    assert sum(i for i, u in enumerate(units) if u == "X") / 4 == sum(i for i, u in enumerate(units) if u == "Z") / 4
    assert "XXX" not in "".join(u[0] for u in units)
    assert row.gates[:8] == ("VSS", "a", "vnc", "vnc", "vnc", "vnc", "a", "a")
    unit = row.diffusions[1:8]
    assert unit[0] == unit[6] == "VSS" and unit[1] == unit[3] == unit[5] and unit[2] == unit[4]
    assert len(row.gates) == 9 * 6 + 2


def test_common_gate_bridges_its_gate_into_one_track():
    group = CommonGate(P, 2, 0.5, "vpc", [("pb", "IBIAS", 2), ("xp", "X", 4)], body="VDD")
    drawing = group.drawing()
    assert len(drawing.tracks["vpc"]) == 1
    assert drawing.tracks["vpc"][0].x1 - drawing.tracks["vpc"][0].x0 > drawing.bbox.width - 1
    assert len(group.devices()) == 6


# wiring

def test_net_across_two_lines_is_one_spine():
    block = two_lines()
    spines, jogs = block.wiring()
    gate = [s for s in spines if s.net == "G"]
    assert len(gate) == 1 and len(gate[0].taps) == 2
    assert not jogs
    x = gate[0].x
    low, high = min(gate[0].taps), max(gate[0].taps)
    cell = block.layout()
    covering = [p for p in shapes(cell, "met3")
                if p.bounding_box()[0][0] <= x <= p.bounding_box()[1][0]
                and p.bounding_box()[0][1] < low and p.bounding_box()[1][1] > high]
    assert covering


def test_net_out_of_reach_of_one_spine_gets_a_met4_jog():
    left = MosRow(N, 1, 0.5, ["Q", "VSS", "Q"], ["G", "G"], "VSS", name="left")
    right = MosRow(N, 1, 0.5, ["VSS", "H", "VSS"], ["Q", "Q"], "VSS", name="right")
    block = Block("jog", ["G", "H", "VSS"], [Region("psub", "VSS", [[left, right]])])
    spines, jogs = block.wiring()
    assert [j.net for j in jogs] == ["Q"]
    assert len({s.x for s in jogs[0].spines}) == 2
    assert len(shapes(block.layout(), "met4")) == 1


def test_ports_are_labelled_on_met3_at_an_edge(ddcc):
    block, drawing = ddcc
    height = drawing.bbox.y1
    labels = {text.text: text for text in drawing.cell.labels}
    assert set(labels) == set(DDCC_PORTS)
    for text in labels.values():
        assert (text.layer, text.texttype) == tech.label_layer("met3")
        assert min(text.origin[1], height - text.origin[1]) < 0.5
    assert {net for net, pins in drawing.pins.items() if pins} == set(DDCC_PORTS)
    assert drawing.uses == {"VSS": "GROUND", "VDD": "POWER"}


def test_ddcc_netlist_lists_every_finger_once(ddcc):
    block, _ = ddcc
    lines = block.spice().splitlines()
    assert lines[1] == ".subckt ddcc_draft " + " ".join(DDCC_PORTS)
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == sum(len(row.devices()) for row in block.rows) == len(block.devices())
    assert len({line.split()[0] for line in devices}) == len(devices)
    assert not any(" m=" in line or "nf=" in line for line in devices)


def test_ddcc_layout_has_one_well_and_starts_at_the_origin(ddcc):
    _, drawing = ddcc
    box = drawing.bbox
    assert box.x0 == 0 and box.y0 == 0
    wells = gdstk.boolean(shapes(drawing.cell, "nwell"), [], "or")
    assert len(wells) == 1


def test_write_gives_three_views(tmp_path):
    block = two_lines()
    written = block.write(tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["two_lines.gds", "two_lines.lef", "two_lines.spice"]
    assert gdstk.read_gds(str(written[".gds"])).top_level()[0].name == "two_lines"
    lef = written[".lef"].read_text()
    assert "PIN G" in lef and "USE GROUND" in lef and "LAYER met3" in lef
