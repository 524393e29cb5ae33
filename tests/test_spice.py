from pathlib import Path

import pytest

from levbiquadlib import spice

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


def test_figures_are_read():
    text = "x = 1.5\nbw_hz              =  7.048e+07\nalpha_min = 9.9e-01 at=  2.5e-05\nnoise line\nv(a) = 3"
    assert spice.parse_figures(text) == {"x": 1.5, "bw_hz": 7.048e7, "alpha_min": 0.99}


def test_divider_against_hand():
    text = deck("divider.sp").replace("meas dc never find v(b) when v(b)=1\n", "")
    assert spice.run(text, [], values={"vdd": 1.4})["half_v"] == pytest.approx(1.05, rel=1e-6)


def test_failed_measure_fails():
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(deck("divider.sp"), [])


def test_error_and_silence_fail():
    with pytest.raises(spice.SimulationError):
        spice.run(deck("error_deck.sp"), [])
    with pytest.raises(spice.SimulationError, match="no figures"):
        spice.run(deck("quiet_deck.sp"), [])


def test_missing_value_and_corner_fail():
    with pytest.raises(spice.SimulationError, match="needs values for cell"):
        spice.prepare("* t\nX1 a b {cell}\n.end\n", [])
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.prepare("* t\n.end\n", [], corner="nokit")


def test_corners_pair_the_passives_as_the_specification_does():
    ss = "\n".join(spice.model_lines("ss"))
    ff = "\n".join(spice.model_lines("ff"))
    tt = "\n".join(spice.model_lines("tt"))
    assert "parameters_fet_ss" in ss and "parameters_res_low" in ss and "res_low__cap_low.spice" in ss
    assert "parameters_fet_ff" in ff and "parameters_res_high" in ff and "res_high__cap_high__lin" in ff
    assert "parameters_res_nom" in tt and "res_typical__cap_typical.spice" in tt
    assert "MC_MM_SWITCH=0" in tt


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.prepare("* t\n.end\n", [], "nokit")


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="no corners"):
        spice.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \n")
    with pytest.raises(spice.SimulationError, match="no corners"):
        spice.corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = \"analog\"\n")
    with pytest.raises(spice.SimulationError, match="no corners"):
        spice.corners(empty)


def test_ss_runs_with_low_resistors(tmp_path):
    deck = "* r\nV1 a 0 1\nX1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=10\n.control\nop\nlet r_ohm = -1/i(v1)\nprint r_ohm\n.endc\n.end\n"
    low = spice.run(deck, [], "ss", workdir=str(tmp_path))["r_ohm"]
    typical = spice.run(deck, [], "tt", workdir=str(tmp_path))["r_ohm"]
    high = spice.run(deck, [], "ff", workdir=str(tmp_path))["r_ohm"]
    assert low / typical == pytest.approx(0.85, abs=0.02)
    assert high / typical == pytest.approx(1.15, abs=0.02)
