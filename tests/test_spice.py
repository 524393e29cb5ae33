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
