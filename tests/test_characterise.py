import math
import shutil
import sys
from pathlib import Path

import pytest

from levbiquadlib import characterise
from levbiquadlib.characterise import (LAG_BUDGET_DEG, RZ_LEAST_OHM, CharacterisationError, Tracking, Transfer,
                                       read_runs, table, tracking, worst)

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import characterise_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    characterise_cases.main(folder)
    return folder


@pytest.fixture(scope="module")
def runs(cases):
    return read_runs(cases)


def make(corner="tt", lags=(1.0, 0.5, 10.0, 10.2), rz=1e6):
    transfers = [Transfer(1.0, 1.0, -lag) for lag in lags]
    return Tracking(corner, *transfers, betas={}, rz_ohm={"p_mid": rz, "m_mid": 2 * rz})


def test_reads_corners_and_leaves_samples_out(runs):
    assert sorted(runs) == ["ss", "tt"]
    assert runs["tt"]["ddcc_ac.alpha_m_deg"] == pytest.approx(-1.1)
    assert runs["tt"]["ddcc_char.beta1_p"] == pytest.approx(0.998)


def test_phase_is_taken_at_the_corner_f0(runs):
    tt = tracking(runs["tt"], "tt")
    ss = tracking(runs["ss"], "ss")
    # alpha1, alpha3, beta12, beta31 as written by the case generator
    assert tt.lag_deg == pytest.approx(1.1 + 0.5 + 10.0 + 10.2)
    assert ss.lag_deg == pytest.approx(1.2 + 0.4 + 14.0 + 13.9)
    assert tt.alpha1.magnitude == pytest.approx(10 ** (0.1 / 20))
    assert tt.alpha1.dc == pytest.approx(0.988) and tt.alpha3.dc == pytest.approx(0.995)


def test_notch_against_a_hand_value():
    # four lags of 0.75 degrees: 3 degrees, 0.05236 rad, 25.62 dB at Q = 1 and 19.6 dB at Q = 2
    tracked = make(lags=(0.75,) * 4)
    assert tracked.notch_db() == pytest.approx(-20 * math.log10(math.radians(3.0)), abs=1e-9)
    assert tracked.notch_db() == pytest.approx(25.62, abs=0.01)
    assert tracked.notch_db(2.0) == pytest.approx(25.62 - 6.02, abs=0.01)


def test_a_lead_counts_against_the_lag():
    assert make(lags=(1.0, -0.5, 2.0, 2.0)).lag_deg == pytest.approx(4.5)


def test_no_lag_has_no_notch_estimate():
    with pytest.raises(CharacterisationError):
        make(lags=(0.0, 0.0, 0.0, 0.0)).notch_db()


@pytest.mark.parametrize("rz, good", [(RZ_LEAST_OHM * 1.001, True), (RZ_LEAST_OHM * 0.999, False)])
def test_rz_just_either_side_of_its_limit(rz, good):
    assert make(rz=rz).verdicts()["rz"] is good


@pytest.mark.parametrize("total, good", [(LAG_BUDGET_DEG - 0.01, True), (LAG_BUDGET_DEG + 0.01, False)])
def test_lag_just_either_side_of_its_budget(total, good):
    assert make(lags=(total / 4,) * 4).verdicts()["lag"] is good


def test_least_rz_of_a_corner_names_its_output(runs):
    assert tracking(runs["tt"], "tt").rz_least == ("m_high", pytest.approx(420e3))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_least_rz_and_greatest_lag_in_either_order(order):
    trackings = [make("tt", lags=(1, 1, 1, 1), rz=300e3), make("ss", lags=(2, 2, 2, 2), rz=900e3)][::order]
    picked = worst(trackings)
    assert picked["rz_ohm"] == ("tt", pytest.approx(300e3))
    assert picked["lag_deg"] == ("ss", pytest.approx(8.0))


def test_worst_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        worst([])


def test_missing_figure_fails(runs):
    figures = dict(runs["tt"])
    del figures["ddcc_ac.beta2_m_deg"]
    with pytest.raises(CharacterisationError, match="beta2_m_deg"):
        tracking(figures, "tt")


def test_non_finite_figure_fails(runs):
    figures = dict(runs["tt"], **{"ddcc_char.rz_p_mid_kohm": float("nan")})
    with pytest.raises(CharacterisationError, match="rz_p_mid"):
        tracking(figures, "tt")


def test_unknown_corner_fails(runs):
    with pytest.raises(CharacterisationError):
        tracking(runs["tt"], "nokit")


def test_garbled_log_fails(cases, tmp_path):
    shutil.copytree(cases, tmp_path / "spec")
    log = tmp_path / "spec" / "ddcc_char" / "tt" / "run.log"
    log.write_text(log.read_text().replace("beta1_p = 9.98e-01", "beta1_p = 9.98e-0l"))
    with pytest.raises(CharacterisationError, match="unreadable"):
        read_runs(tmp_path / "spec")


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        read_runs(tmp_path / "nothing")
    with pytest.raises(CharacterisationError):
        read_runs(tmp_path)


def test_table_has_a_row_a_corner(runs):
    text = table([tracking(runs[c], c) for c in ("tt", "ss")])
    assert text.count("   * - ") == 3
    assert "21.80" in text and "420 (m_high)" in text


def test_command_line(cases, capsys, tmp_path):
    assert characterise.main([str(cases)]) == 0
    out = capsys.readouterr().out
    assert "greatest lag 29.50 deg at ss" in out and "least r_z 420 kOhm at tt" in out
    assert characterise.main([str(tmp_path / "nothing")]) == 2
