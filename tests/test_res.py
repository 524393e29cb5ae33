import gdstk
import pytest

from levbiquadlib import spice, tech
from levbiquadlib.blocks.assemble import Block, Region
from levbiquadlib.prims.mos import MosRow
from levbiquadlib.prims.res import PolyResistor, strip_ohms
from levbiquadlib.units import QuantityError

N = "nfet_01v8_lvt"

VALUE_DECK = """* series value of one resistor at tt
X1 a 0 0 {cell}
V1 a 0 dc 10m
.control
op
let ohms = 10m / (-i(v1))
print ohms
.endc
.end
"""


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == tech.LAYERS[layer]]


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# bad input names its argument

@pytest.mark.parametrize("build, argument", [
    (lambda: PolyResistor(0), "r"),
    (lambda: PolyResistor(-20e3), "r"),
    (lambda: PolyResistor("3k"), "r"),
    (lambda: PolyResistor("10kk"), "r"),
    (lambda: PolyResistor("20k", w=0.5), "w"),
    (lambda: PolyResistor("20k", w="wide"), "w"),
    (lambda: PolyResistor("20k", units=0), "units"),
    (lambda: PolyResistor("20k", units=6), "units"),
    (lambda: PolyResistor("20k", r0="A", r1="A"), "r1"),
    (lambda: PolyResistor("20k", body="V SS"), "body"),
    (lambda: PolyResistor("20k", name="r 1"), "name"),
])
def test_bad_input_names_the_argument(build, argument):
    with pytest.raises(QuantityError) as caught:
        build()
    assert caught.value.argument == argument


def test_bad_input_writes_nothing(tmp_path):
    with pytest.raises(QuantityError):
        PolyResistor("10kk").write(tmp_path)
    with pytest.raises(QuantityError):
        PolyResistor("20k", w=0.5).write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_least_length_and_kit_widths_pass():
    least = strip_ohms(0.35, tech.RES_L_MIN)
    assert PolyResistor(least * 1.001, units=1).l >= tech.RES_L_MIN
    for w in tech.RES_WIDTHS:
        assert PolyResistor("40k", w=f"{w}u").model == f"sky130_fd_pr__res_xhigh_po_{w:g}".replace(".", "p", 1)


# netlist

def test_netlist_has_one_line_a_strip_and_no_multiplier():
    res = PolyResistor("20k", units=4, r0="S1", r1="S2", name="rdeg")
    lines = res.spice().splitlines()
    assert lines[1] == ".subckt rdeg S1 S2 VSS"
    strips = [line for line in lines if line.startswith("XR")]
    assert len(strips) == 4
    assert all(line.endswith(f"sky130_fd_pr__res_xhigh_po_0p35 l={res.l:g}") for line in strips)
    assert not any("m=" in line or "mult=" in line for line in lines)


def test_strips_form_one_path_from_r0_to_r1():
    res = PolyResistor("35k", w=0.69, r0="X", r1="REP")
    ends: dict[str, list[int]] = {}
    for index, strip in enumerate(res.devices()):
        for node in (strip.a, strip.b):
            ends.setdefault(node, []).append(index)
    assert len(ends["X"]) == len(ends["REP"]) == 1
    inner = [node for node in ends if node not in ("X", "REP")]
    assert len(inner) == res.units - 1 and all(len(ends[node]) == 2 for node in inner)
    node, used = "X", []
    while node != "REP":
        index = next(i for i in ends[node] if i not in used)
        used.append(index)
        strip = res.devices()[index]
        node = strip.b if strip.a == node else strip.a
    assert used == list(range(res.units))


@pytest.mark.parametrize("units", [1, 2, 5])
def test_layout_joins_the_strips_in_series(units):
    res = PolyResistor("25k", units=units, r0="A", r1="B")
    drawing = res.drawing()
    cell = drawing.cell
    strips = sorted((box(p) for p in shapes(cell, "poly")), key=lambda b: b[0])
    bodies = sorted((box(p) for p in shapes(cell, "polyres")), key=lambda b: b[0])
    assert len(strips) == len(bodies) == units
    assert all(abs(b[3] - b[1] - res.l) < 1e-6 for b in bodies)

    # each met1 shape is a node, each strip an edge between the two heads it lands on
    metal = [box(p) for p in shapes(cell, "met1")]
    edges = []
    for strip, body in zip(strips, bodies):
        low = [k for k, m in enumerate(metal) if overlaps(m, (strip[0], strip[1], strip[2], body[1]))]
        high = [k for k, m in enumerate(metal) if overlaps(m, (strip[0], body[3], strip[2], strip[3]))]
        assert len(low) == len(high) == 1
        edges.append((low[0], high[0]))

    def landing(net):
        track = drawing.tracks[net][0]
        vias = [box(v) for v in shapes(cell, "via") if overlaps(box(v), track.box)]
        assert len(vias) == 1
        return next(k for k, m in enumerate(metal) if overlaps(m, vias[0]))

    degree = {}
    for a, b in edges:
        degree[a] = degree.get(a, 0) + 1
        degree[b] = degree.get(b, 0) + 1
    start, end = landing("A"), landing("B")
    assert degree[start] == degree[end] == 1
    assert all(count == 2 for k, count in degree.items() if k not in (start, end))
    assert len(degree) == units + 1


def test_cell_is_roughly_square():
    for value in ("20k", "25k", "40k", "100k"):
        bbox = PolyResistor(value).drawing().bbox
        assert 0.5 < bbox.height / bbox.width < 2


@pytest.mark.parametrize("value, w", [("20k", 0.35), ("35k", 0.69)])
def test_value_at_tt_by_ngspice(tmp_path, value, w):
    res = PolyResistor(value, w=w, r0="a", r1="b", body="sub")
    written = res.write(tmp_path)
    figures = spice.run(VALUE_DECK.replace("{cell}", res.name), [str(written[".spice"])], workdir=str(tmp_path))
    assert figures["ohms"] == pytest.approx(res.r, rel=0.01)
    assert figures["ohms"] == pytest.approx(res.value, rel=1e-3)


# in a block

def follower():
    row = MosRow(N, 1, 0.5, ["D", "S", "D"], ["G", "G"], "VSS", name="follower")
    degeneration = PolyResistor("20k", r0="S", r1="VSS", name="rdeg")
    replica = PolyResistor("35k", w=0.69, r0="D", r1="REP", name="rrep")
    return Block("follower_res", ["G", "D", "S", "REP", "VSS"],
                 [Region("psub", "VSS", [[row], [degeneration], [replica]])])


def test_block_with_rows_and_resistors_labels_every_port():
    block = follower()
    drawing = block.drawing()
    labels = {text.text for text in drawing.cell.labels}
    assert labels == set(block.ports)
    assert {net for net, pins in drawing.pins.items() if pins} == set(block.ports)
    assert drawing.bbox.x0 == 0 and drawing.bbox.y0 == 0


def test_block_netlist_lists_fingers_and_strips():
    block = follower()
    lines = block.spice().splitlines()
    assert len([line for line in lines if line.startswith("XM")]) == 2
    strips = [line for line in lines if line.startswith("XR")]
    assert len(strips) == sum(res.units for res in block.rows if isinstance(res, PolyResistor))
    assert len({line.split()[0] for line in strips}) == len(strips)


def test_resistor_keeps_clear_of_rows_above_and_below():
    block = follower()
    cell = block.layout()
    urpm = [box(p) for p in shapes(cell, "urpm")]
    others = [box(p) for layer in ("poly", "nsdm") for p in shapes(cell, layer)]
    others = [b for b in others if not any(u[0] <= b[0] and b[2] <= u[2] and u[1] <= b[1] and b[3] <= u[3]
                                           for u in urpm)]
    for outline in urpm:
        grown = (outline[0] - 0.2, outline[1] - 0.2, outline[2] + 0.2, outline[3] + 0.2)
        assert not any(overlaps(grown, other) for other in others)


@pytest.mark.parametrize("build", [
    lambda: Region("nwell", "VDD", [[PolyResistor("20k", body="VDD")]]),
    lambda: Region("psub", "VSS", [[PolyResistor("20k", body="GND")]]),
    lambda: Region("psub", "VSS", [[PolyResistor("20k"), MosRow(N, 1, 0.5, ["A", "VSS"], ["G"], "VSS")]]),
    lambda: Block("b", ["A", "B", "VSS"], [Region("psub", "VSS", [[PolyResistor("20k")], [PolyResistor("20k")]])]),
])
def test_block_refuses_misplaced_resistors(build):
    with pytest.raises(QuantityError) as caught:
        build()
    assert caught.value.argument in ("lines", "regions")
