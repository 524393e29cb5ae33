import inspect
import math
import re
from collections import Counter
from pathlib import Path

import pytest

from levbiquadlib import spice
from levbiquadlib.blocks import ddcc_report
from levbiquadlib.blocks.ddcc import R_NODE_A, Z_RATIO, Budget, cell, cells, size
from levbiquadlib.gmid import Tables
from levbiquadlib.prims.res import Strip, strip_ohms
from levbiquadlib.units import QuantityError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def sizing():
    return size()


@pytest.fixture(scope="module")
def biquad_cells():
    return cells()


def merged(devices):
    """Total W of each device kind between each pair of nets, shorted dummies and resistors left out."""
    total = Counter()
    for device in devices:
        if isinstance(device, Strip):
            continue
        drain, gate, source, body, model, w, l = device
        if drain == gate == source:
            continue
        total[(frozenset((drain, source)), gate, body, model.replace("sky130_fd_pr__", ""), round(l, 3))] += w
    return {key: round(value, 3) for key, value in total.items()}


def resistances(devices):
    """Series value at tt of each resistor, from its strips, keyed by the nets at its ends."""
    chains: dict[str, list] = {}
    for device in devices:
        if isinstance(device, Strip):
            chains.setdefault(device.a.rsplit("_", 1)[0] if device.a.startswith("ddcc") else device.b.rsplit("_", 1)[0], []).append(device)
    values = {}
    for strips in chains.values():
        ends = Counter(n for strip in strips for n in (strip.a, strip.b))
        outer = frozenset(n for n, k in ends.items() if k == 1)
        width = float(strips[0].model.rsplit("_", 1)[1].replace("p", "."))
        values[outer] = round(sum(strip_ohms(width, strip.l) for strip in strips), -1)
    return values


def test_budget_limits():
    Budget(supply=10e-6)
    with pytest.raises(QuantityError) as error:
        Budget(supply=9.99e-6)
    assert error.value.argument == "supply"
    with pytest.raises(QuantityError) as error:
        Budget(class_a_margin=0.99)
    assert error.value.argument == "class_a_margin"
    with pytest.raises(QuantityError) as error:
        Budget(reserve=0.5)
    assert error.value.argument == "reserve"
    with pytest.raises(QuantityError) as error:
        Budget(c_load="4x")
    assert error.value.argument == "c_load"
    Budget(r_load=1e3)
    with pytest.raises(QuantityError) as error:
        Budget(r_load=999)
    assert error.value.argument == "r_load"


def test_too_small_a_supply_fails_the_three_cells(biquad_cells):
    needed = sum(sizing.supply(variant) for variant, sizing in biquad_cells.values())
    cells(Budget(supply=needed / 0.9 * 1.001))
    with pytest.raises(QuantityError) as error:
        cells(Budget(supply=needed / 0.9 * 0.999))
    assert error.value.argument == "supply"


@pytest.mark.parametrize("argument, value", [("i_tail", 0.9e-6), ("i_cascode", 0.4e-6), ("linear", 0.6), ("i_tail", 6.1e-6),
                                             ("r_a", 3.9e3), ("z_ratio", 0.24), ("z_ratio", 2.01), ("z_ratio", 1.125),
                                             ("crossover_r", 0.9e6)])
def test_bad_sizing_arguments_name_themselves(argument, value):
    with pytest.raises(QuantityError) as error:
        size(**{argument: value})
    assert error.value.argument == argument


def test_sizing_keeps_the_ratios(sizing):
    assert sizing.i_out >= 25e-6 * 1.2 - 1e-12
    assert sizing.i_tail == pytest.approx(6e-6)
    # each fold side carries both its tails and a cascode current
    assert sizing.i_fold > 2 * sizing.i_tail
    # node a: the capacitor's zero with R_A lies the chosen factor below the crossover, and
    # R_B holds the first stage's DC gain
    notes = sizing.notes
    crossover = notes["gm_a"] * sizing.r_a * notes["gm_sink"] / 4e-12
    defaults = inspect.signature(size).parameters
    assert sizing.r_a * notes["c_node_a"] * crossover == pytest.approx(defaults["zero_ratio"].default, rel=0.25)
    assert notes["gm_a"] * sizing.r_b == pytest.approx(defaults["dc_gain"].default)
    # the degeneration sets the linear range of each pair
    assert sizing.r_degen * sizing.i_tail == pytest.approx(sizing.notes["linear"], rel=0.03)
    assert sizing.quarter * 4 == sizing.sink
    for name in ("ref", "tail", "source", "sink", "load", "pair", "fold", "fold_ref", "cap"):
        assert getattr(sizing, name) % 2 == 0, name


def test_biquad_budget(biquad_cells):
    assert sum(sizing.supply(variant) for variant, sizing in biquad_cells.values()) < 300e-6 * 0.9
    assert [variant for variant, _ in biquad_cells.values()] == ["minus", "plus", "plus"]


def test_biquad_cells_carry_their_knobs(biquad_cells, sizing):
    for name in ("ddcc", "ddcc_minus"):
        own = biquad_cells[name][1]
        assert own.r_a == R_NODE_A
        # the capacitor stays the one sized for the follower's own margin
        assert own.cap == sizing.cap
        assert own.z_source == round(own.source * Z_RATIO[name] / 2) * 2
        assert own.z_sink == round(own.sink * Z_RATIO[name] / 2) * 2
    # the Z stage carries z_source fingers of the family's unit current
    ddcc = biquad_cells["ddcc"][1]
    assert ddcc.branches("plus")["Z output"] == pytest.approx(ddcc.z_source * ddcc.unit)
    # DDCC2 into R4: node a's capacitor sets the crossover and its resistor puts the zero there
    out = biquad_cells["ddcc_out"][1]
    c_a = out.cap * out.wca * out.lca * 8e-15
    zero = 1 / (2 * math.pi * out.r_a * c_a)
    crossover = out.notes["gm_a"] * out.notes["gm_sink"] * 10e3 / (2 * math.pi * c_a)
    assert 0.5 < zero / crossover < 2
    assert out.i_out < ddcc.i_out / 2


@pytest.mark.parametrize("name", ["ddcc", "ddcc_minus", "ddcc_out"])
def test_layout_holds_the_sized_devices(biquad_cells, name):
    variant, sizing = biquad_cells[name]
    drawn = cell(name, variant, sizing).devices()
    sized = [(g.drain, g.gate, g.source, g.body, g.model, g.w, g.l) for g in sizing.groups(variant) for _ in range(g.fingers)]
    assert merged(drawn) == merged(sized)
    expected = {frozenset((r.a, r.b)): r for r in sizing.resistors()}
    got = resistances(drawn)
    assert set(got) == set(expected)
    for nets, resistor in expected.items():
        assert got[nets] == pytest.approx(resistor.ohms, rel=0.01)


@pytest.mark.parametrize("name", ["ddcc", "ddcc_minus", "ddcc_out"])
def test_committed_netlists_name_their_generator(name):
    text = (ROOT / "netlists" / f"{name}.spice").read_text()
    assert text.startswith(f"* {name}: generated by python -m levbiquadlib views")
    assert re.search(r"\bm=", text) is None


@pytest.mark.parametrize("bench", ["ddcc_dc", "ddcc_alpha", "ddcc_char", "ddcc_ac", "ddcc_pair", "ddcc_swing"])
def test_benches_use_the_sized_reference(sizing, bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    references = re.findall(r"^Ib\w* \S+ 0 (.+)$", text, re.M)
    assert references
    assert all(value in ("1.5u", "pwl(0 0 1u 1.5u)") for value in references), references
    assert sizing.ibias == pytest.approx(1.5e-6)


@pytest.mark.parametrize("generator", ["ddcc_ac", "ddcc_swing"])
def test_generated_benches_equal_their_generator(generator):
    namespace = {"__file__": str(ROOT / "benches" / f"{generator}.py"), "__name__": "benches"}
    exec((ROOT / "benches" / f"{generator}.py").read_text(), namespace)
    assert namespace["deck"]() == (ROOT / "benches" / f"{generator}.sp").read_text()


def test_bad_variant_fails(sizing):
    with pytest.raises(QuantityError) as error:
        cell("ddcc", "both", sizing)
    assert error.value.argument == "variant"
    with pytest.raises(QuantityError):
        sizing.groups("both")


@pytest.mark.parametrize("curve", [1000.0, -1000.0])
def test_alpha_bench_picks_least_and_greatest_chord(tmp_path, curve):
    standin = tmp_path / "standin.spice"
    standin.write_text((CASES / "alpha_standin.spice").read_text().replace("CURVE", repr(curve)))
    figures = spice.run((ROOT / "benches" / "ddcc_alpha.sp").read_text(), [str(standin)], workdir=str(tmp_path))
    points = [-25e-6 + 12.5e-6 * k for k in range(5)]
    plus = [0.98 + curve * (a + b) for a, b in zip(points, points[1:])]
    minus = [0.97 - curve * (a + b) for a, b in zip(points, points[1:])]
    assert figures["alpha_plus_min"] == pytest.approx(min(plus), abs=2e-4)
    assert figures["alpha_plus_max"] == pytest.approx(max(plus), abs=2e-4)
    assert figures["alpha_minus_min"] == pytest.approx(min(minus), abs=2e-4)
    assert figures["alpha_minus_max"] == pytest.approx(max(minus), abs=2e-4)
    assert figures["alpha_plus"] == pytest.approx(0.98, abs=2e-4)
    assert figures["alpha_minus"] == pytest.approx(0.97, abs=2e-4)


def test_sizing_figures_against_a_second_estimate(biquad_cells, tmp_path):
    """Each kind of figure of the sizing report and of the characterisation against the hand
    estimate or a second simulation, at tt. The simulated figures read 0.73 to 1.28 of the
    hand ones, so bounds of 0.68 to 1.42 fail a factor of 2 either way."""
    budget = Budget()
    sizing = biquad_cells["ddcc"][1]
    estimate = ddcc_report.hand(sizing, budget, Tables())
    runs = ddcc_report.simulate(biquad_cells, "tt", tmp_path, swing=False)
    results = runs["ddcc"]

    # supply: simulated Idd against the sum of the mirror ratios
    assert results["idd_ua"] == pytest.approx(sizing.supply("plus") * 1e6, rel=0.15)
    # loop: crossover against the hand product of the stage gains over 4 pF; the margin
    # of the opened loop against the loop read back from the closed follower
    assert 0.68 < results["crossover_hz"] / estimate["crossover_hz"] < 1.42
    assert results["crossover_closed_hz"] == pytest.approx(results["crossover_hz"], rel=0.05)
    assert abs(results["phase_margin_closed_deg"] - results["phase_margin_deg"]) < 3
    # closed loop: bandwidth and the sign and size of the lag at f0
    assert 0.68 < results["bw_hz"] / estimate["bw_hz"] < 1.42
    assert 0.68 < results["beta_phase_tt_deg"] / estimate["beta_phase_tt_deg"] < 1.42
    # r_z: the AC figure against the DC slope of a second run, and against the hand
    # cascode formula with the operating point's gm and gds
    dc = spice.run((ROOT / "benches" / "sizing" / "rz_dc.sp").read_text(), [str(tmp_path / "ddcc.spice")], "tt",
                   {"cell": "ddcc", "ibias": sizing.ibias}, workdir=str(tmp_path))
    assert results["rz_mid_ohm"] == pytest.approx(dc["rz_dc_ohm"], rel=0.05)
    point = spice.run(RZ_POINT_DECK, [str(tmp_path / "ddcc.spice")], "tt", workdir=str(tmp_path))
    side_n = (point["gm_nzc"] + point["gds_nzc"]) / point["gds_nzc"] / (point["gds_nz"] * sizing.z_sink)
    side_p = (point["gm_pzc"] + point["gds_pzc"]) / point["gds_pzc"] / (point["gds_pz"] * sizing.z_source)
    hand_rz = side_n * side_p / (side_n + side_p)
    assert 0.7 < results["rz_mid_ohm"] / hand_rz < 1.42
    # alpha's lag: the X branch's own conductance against 4 pF, with r_x taken as r_z scaled
    # to the X branch's current, since the Z stage carries z_source of its fingers
    r_x = results["rz_mid_ohm"] * sizing.z_source / sizing.source
    hand_alpha = -math.degrees(math.atan(1 / (2 * math.pi * 4e6 * 4e-12 * r_x)))
    assert 0.68 < results["alpha_phase_tt_deg"] / hand_alpha < 1.42
    # beta at DC: the slope of the slow ramp against the AC follower's gain at 10 kHz, a
    # second simulation; node a integrates, so the loop gain leaves 1 - beta to the pairs'
    # own gm ratio, which no hand figure resolves
    char = spice.run((ROOT / "benches" / "ddcc_char.sp").read_text(),
                     [str(tmp_path / "ddcc.spice"), str(tmp_path / "ddcc_minus.spice")], "tt", workdir=str(tmp_path))
    assert char["beta1_p"] == pytest.approx(results["beta_10khz"], abs=1e-3)
    # X offset: the follower's operating point against the row-6 bench, X into 10 kOhm
    loaded = spice.run((ROOT / "benches" / "ddcc_dc.sp").read_text(),
                       [str(tmp_path / "ddcc.spice"), str(tmp_path / "ddcc_minus.spice")], "tt", workdir=str(tmp_path))
    assert results["x_offset_mv"] == pytest.approx(loaded["x_offset_mv"], abs=0.2)

    # DDCC2 into R4: the opened loop's crossover against node a's capacitor integrating the
    # pair's current (fold share included) into the sink and R4; the closed follower's
    # gain at 10 kHz against the opened loop's L/(1 + L)
    out = biquad_cells["ddcc_out"][1]
    share = ddcc_report.hand(out, budget, Tables())["fold_share"]
    c_a = out.cap * out.wca * out.lca * 8e-15
    hand_crossover = share * out.notes["gm_a"] * out.notes["gm_sink"] * 10e3 / (2 * math.pi * c_a)
    figures = runs["ddcc_out"]
    assert 0.68 < figures["open_crossover_hz"] / hand_crossover < 1.42
    gain = 10 ** (figures["open_loop_dc_db"] / 20)
    assert figures["beta_10khz"] == pytest.approx(gain / (1 + gain), abs=5e-3)


RZ_POINT_DECK = """* gm and gds of one finger of each device of the Z+ output branch, every Y at mid-rail
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Ib ibias 0 1.5u
Xdut vdd 0 ibias cm cm cm x z ddcc
Cl x cm 4p
Vz z cm 0
.option gminsteps=0 itl1=500 noopiter srcsteps=200
.control
op
let gm_nz = @m.xdut.xnz_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_nz = @m.xdut.xnz_0.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_nzc = @m.xdut.xnzc_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_nzc = @m.xdut.xnzc_0.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds_pz = @m.xdut.xpz_0.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_pzc = @m.xdut.xpzc_0.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_pzc = @m.xdut.xpzc_0.msky130_fd_pr__pfet_01v8_lvt[gds]
print gm_nz gds_nz gm_nzc gds_nzc gds_pz gm_pzc gds_pzc
.endc
.end
"""


RAILS_DECK = """* rails check on a stand-in with its first-stage nodes held by sources
.subckt standin top bottom
Va a 0 0.7
Vb b 0 0.7
Vfa fa 0 {top}
Vfb fb 0 0.7
Vsa1 sa1 0 0.7
Vsa2 sa2 0 {bottom}
Vsb1 sb1 0 0.7
Vsb2 sb2 0 0.7
.ends
X1 t b standin
.control
op
"""


def _rails(tmp_path, top, bottom, instances=("x1",)):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from sanity import rails_check
    deck = RAILS_DECK.replace("{top}", str(top)).replace("{bottom}", str(bottom))
    deck += "\n".join(rails_check(list(instances))) + "\n.endc\n.end\n"
    return spice.run(deck, [], workdir=str(tmp_path))["rails_ok"]


@pytest.mark.parametrize("top, bottom, ok", [(1.59, 0.7, 1), (1.61, 0.7, 0), (0.7, -0.19, 1), (0.7, -0.21, 0)])
def test_rails_check_just_either_side_of_the_supply(tmp_path, top, bottom, ok):
    assert _rails(tmp_path, top, bottom) == ok


def test_rails_check_of_a_missing_instance_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        _rails(tmp_path, 0.7, 0.7, instances=("x1", "x9"))


@pytest.mark.parametrize("bench", ["ddcc_char", "ddcc_alpha", "ddcc_pair", "ddcc_dc", "ddcc_ac", "ddcc_swing"])
def test_every_ddcc_bench_carries_the_rails_check(bench):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from sanity import rails_check
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    instances = re.findall(r"^let top_(\w+) = vecmax", text, re.M)
    cells = [line.split()[0].lower() for line in text.splitlines() if line.startswith("X")]
    assert instances and sorted(instances) == sorted(cells)
    block = "\n".join(rails_check(instances))
    assert block in text
    # the check sits before any linearize, which would drop the node voltages
    assert text.index(block) < text.find("linearize") or "linearize" not in text
