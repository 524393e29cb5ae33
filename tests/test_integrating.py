import math
import sys
from pathlib import Path

import pytest

from levbiquadlib import spice
from levbiquadlib.blocks import ddcc_report
from levbiquadlib.blocks.biquad import INTEGRATING_PORTS, Biquad
from levbiquadlib.blocks.ddcc import (INTEGRATING, R_INTEGRATING, X_VOUT, X_WIRING, Budget, cell, cells,
                                      integrating_cells, size)
from levbiquadlib.gmid import Tables
from levbiquadlib.units import QuantityError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "integrating"))
import decks  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
import test_ddcc  # noqa: E402


@pytest.fixture(scope="module")
def found():
    return integrating_cells()


@pytest.fixture(scope="module")
def tt_runs(found, tmp_path_factory):
    folder = tmp_path_factory.mktemp("integrating")
    return folder, ddcc_report.simulate_integrating(found, "tt", folder)


def test_cells_and_their_supply(found):
    assert {name: variant for name, (variant, _) in found.items()} == {
        "ddcc_integrating_minus": "minus", "ddcc_integrating": "plus"}
    sizing = found["ddcc_integrating"][1]
    assert found["ddcc_integrating_minus"][1] == sizing
    total = sizing.supply("minus") + 2 * sizing.supply("plus")
    assert total < 300e-6 * 0.9
    assert sizing.i_out == pytest.approx(18e-6)
    assert sizing.cascode_p == sizing.source


def test_cell_takes_its_own_variant_and_sizing(found):
    sizing = found["ddcc_integrating"][1]
    assert cell("ddcc_integrating").spice() == cell("ddcc_integrating", "plus", sizing).spice()
    assert cell("ddcc_integrating_minus").spice() == cell("ddcc_integrating_minus", "minus", sizing).spice()
    assert len(cell("ddcc_integrating_minus").devices()) > len(cell("ddcc_integrating_minus", "plus").devices())


def test_supply_over_the_budget_fails():
    with pytest.raises(QuantityError, match="integrating form"):
        integrating_cells(Budget(supply=250e-6))


def test_longer_sinks_keep_their_cascodes_in_step(found):
    sizing = integrating_cells(changes={"ws": 1.0, "ls": 1.0})["ddcc_integrating"][1]
    assert (sizing.wn, sizing.ln, sizing.lnc) == (1.0, 1.0, 1.0)
    assert sizing.sink * sizing.wn * sizing.ln > 10 * found["ddcc_integrating"][1].sink * 0.5 * 0.35


def test_the_first_cells_keep_their_sizing():
    # the new keywords default to the first cells' values
    assert size() == size(pair=16, lin=0.9, load=12, lpc=0.5, wp=2.0, lp=1.0, cascode_share=0.5, lf=6.0)
    assert set(cells()) == {"ddcc", "ddcc_minus", "ddcc_out"}


@pytest.mark.parametrize("argument, good, bad", [
    ("pair", 4, 6), ("pair", 8, 2), ("load", 4, 10), ("lin", 0.908, 0.91), ("lin", 0.5, 0.49),
    ("lpc", 2.0, 2.05), ("lp", 4.0, 4.1), ("wp", 8.0, 8.5), ("lf", 1.0, 0.95),
    ("cascode_share", 2.0, 2.05), ("cascode_share", 0.25, 0.2), ("c_a", 20e-15, 19e-15),
    ("ws", 1.0, 1.05), ("ws", 0.5, 0.45), ("ls", 2.0, 2.05), ("ls", 0.35, 0.3),
])
def test_sizing_keywords_just_past_their_limits(argument, good, bad):
    budget = Budget(r_load=R_INTEGRATING, c_load=X_WIRING + X_VOUT, x_peak=15e-6)
    keywords = dict(INTEGRATING)
    keywords[argument] = good
    try:
        size(budget, **keywords)
    except QuantityError as error:
        # a legal value may still be refused for another reason, but not for its own range
        assert error.argument != argument
    keywords[argument] = bad
    with pytest.raises(QuantityError) as caught:
        size(budget, **keywords)
    assert caught.value.argument == argument


def test_integrating_network_as_drawn():
    text = Biquad(form="integrating").spice()
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt biquad_integrating "))
    assert tuple(subckt.split()[2:]) == INTEGRATING_PORTS
    instances = {line.split()[0]: line.split()[1:] for line in text.split(".subckt biquad_integrating ")[1].splitlines()
                 if line.startswith("X")}
    assert instances["XD1"] == ["VDD", "VSS", "IBIAS", "N1", "VA", "N2", "X1", "N1", "ddcc_integrating_minus"]
    assert instances["XD2"] == ["VDD", "VSS", "IBIAS", "N1", "VB", "VC", "X2", "N2", "ddcc_integrating"]
    assert instances["XD3"] == ["VDD", "VSS", "IBIAS", "N1", "VE", "VD", "VOUT", "IOUT", "ddcc_integrating"]
    assert instances["XR1"][:2] == ["X1", "VR"] and instances["XR2"][:2] == ["X2", "VCM"]
    assert instances["XR3"][:2] == ["VOUT", "VCM"]
    assert instances["XC1"][:2] == ["N1", "VCM"] and instances["XC2"][:2] == ["N2", "VCM"]
    assert "XR4" not in instances


def test_unknown_form_fails(tmp_path):
    with pytest.raises(QuantityError, match="form"):
        Biquad(form="nokit")
    assert Biquad(form="integrating").write(tmp_path).name == "biquad_integrating.spice"


def test_generated_decks_are_committed():
    for name, text in decks.decks().items():
        assert (ROOT / "benches" / "integrating" / name).read_text() == text, name


def test_a_swap_that_finds_nothing_fails():
    with pytest.raises(ValueError, match="found 0 times"):
        decks.derive("ddcc_dc.sp", decks.DC, [("Clp xp cm 5p", "Clp xp cm 50f")])


def _least(tmp_path, low, mid, high):
    tail = [line for line in decks.decks()["ddcc_char.sp"].splitlines() if line.startswith("let rz_p_least_kohm")]
    deck = "\n".join(["* least of three", "V1 n 0 1", "R1 n 0 1", ".control", "op", f"let rz_p_low_kohm = {low}", f"let rz_p_mid_kohm = {mid}",
                      f"let rz_p_high_kohm = {high}", *tail, "print rz_p_least_kohm", ".endc", ".end", ""])
    output = spice.execute(deck, tmp_path)
    return spice.parse_figures(output)["rz_p_least_kohm"]


@pytest.mark.parametrize("values", [(900, 1500, 2000), (2000, 1500, 900), (1500, 900, 2000)])
def test_least_r_z_in_every_order(tmp_path, values):
    assert _least(tmp_path, *values) == pytest.approx(900)


def test_hand_gm_kept_falls_with_swing(found):
    sizing = found["ddcc_integrating"][1]
    tables = Tables()
    small, large = ddcc_report.gm_kept(sizing, tables, 0.05), ddcc_report.gm_kept(sizing, tables, 0.225)
    assert 0.95 < small <= 1.001
    assert large < small


def test_unknown_corner_fails():
    with pytest.raises(QuantityError, match="corners"):
        ddcc_report.report_integrating(["nokit"])


def test_integrating_figures_against_a_second_estimate(found, tt_runs):
    """Each kind of figure of the integrating sizing report against the hand estimate or a second
    simulation at tt. The simulated figures read 0.76 to 1.10 of the hand ones, and r_z 0.9 to 1.1
    of the operating-point formula, so bounds of 0.68 to 1.42 fail a factor of 2 either way."""
    folder, runs = tt_runs
    sizing = found["ddcc_integrating"][1]
    tables = Tables()
    for place, _, c_x in ddcc_report.PLACES:
        estimate = ddcc_report.hand_resistive(sizing, tables, c_x)
        figures = runs[place]
        assert 0.68 < figures["open_crossover_hz"] / estimate["crossover_hz"] < 1.42, place
        assert 0.68 < figures["open_phase_margin_deg"] / estimate["phase_margin_deg"] < 1.42, place
        assert 0.68 < (1 - figures["beta_10khz"]) / (1 - estimate["beta_dc"]) < 1.42, place
        assert 0.68 < figures["beta_phase_tt_deg"] / estimate["beta_phase_tt_deg"] < 1.42, place
        # the margin read back from the closed follower is a second reading of the opened loop's
        assert abs(figures["phase_margin_closed_deg"] - figures["open_phase_margin_deg"]) < 7, place
        # alpha leads by the current of X's capacitance, which Z copies and the resistor does not take
        alpha = ddcc_report._alpha("tt", place, figures)
        assert 0.68 < alpha / estimate["alpha_phase_tt_deg"] < 1.42, place
    # the heavier load at VOUT costs margin and leads alpha by more
    assert runs["DDCC3"]["open_phase_margin_deg"] < runs["DDCC2"]["open_phase_margin_deg"]
    own = ddcc_report.x_capacitance(sizing, tables)
    lead = math.degrees(math.atan(2 * math.pi * 4e6 * R_INTEGRATING * (X_WIRING + X_VOUT + own)))
    assert 0.68 < runs["DDCC3"]["alpha_phase_tt_deg"] / lead < 1.42
    # X offset: the follower's operating point against the row-6 bench, a second simulation
    loaded = spice.run((ROOT / "benches" / "integrating" / "ddcc_dc.sp").read_text(),
                       [str(folder / "ddcc_integrating.spice"), str(folder / "ddcc_integrating_minus.spice")], "tt",
                       workdir=str(folder))
    assert runs["DDCC2"]["x_offset_mv"] == pytest.approx(loaded["x_offset_mv"], abs=0.2)
    assert runs["DDCC1"]["x_offset_mv"] == pytest.approx(loaded["x_offset_minus_mv"], abs=0.2)

    # supply against the mirror ratios, and gm kept against the hand pair
    assert runs["DDCC2"]["idd_ua"] == pytest.approx(sizing.supply("plus") * 1e6, rel=0.15)
    assert runs["DDCC1"]["idd_ua"] == pytest.approx(sizing.supply("minus") * 1e6, rel=0.15)
    kept = runs["ddcc_integrating_minus"]["gm_kept_700"] / ddcc_report.gm_kept(sizing, tables)
    assert 0.68 < kept < 1.42

    # r_z: the cascode formula with the operating point's gm and gds of each side
    deck = RZ_POINT_DECK.replace("{cell}", "ddcc_integrating")
    point = spice.run(deck, [str(folder / "ddcc_integrating.spice")], "tt", workdir=str(folder))
    side_n = (point["gm_nzc"] + point["gds_nzc"]) / point["gds_nzc"] / (point["gds_nz"] * sizing.z_sink)
    side_p = (point["gm_pzc"] + point["gds_pzc"]) / point["gds_pzc"] / (point["gds_pz"] * sizing.z_source)
    hand_rz = side_n * side_p / (side_n + side_p)
    assert 0.68 < runs["ddcc_integrating"]["rz_mid_ohm"] / hand_rz < 1.42


# the first cell's operating-point deck with the integrating cell and its load on X
RZ_POINT_DECK = test_ddcc.RZ_POINT_DECK.replace("x z ddcc\n", "x z {cell}\n").replace(
    "Cl x cm 4p", "Rl x cm 10k\nCl x cm 50f")
