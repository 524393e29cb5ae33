import math
from pathlib import Path

import numpy as np
import pytest

from levbiquadlib import proof
from levbiquadlib.proof import DB_TOLERANCE, DEG_TOLERANCE, ProofError

ROOT = Path(__file__).resolve().parents[1]
F = np.array([1e5, 1e6, 1e7])


def write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_every_response_of_the_ideal_network_meets_the_model(tmp_path):
    deviations = proof.compare_cases(tmp_path)
    assert len(deviations) == len(proof.CASES)
    for entry in deviations:
        assert entry.holds, entry


def test_sensitivities_on_the_ideal_network(tmp_path):
    found = {(step.name, step.figure): step for step in proof.sensitivities(tmp_path)}
    g1, b13 = found[("G1", "f0")], found[("b13", "Q")]
    # G1 up 1 %: f0 up 0.5 % (0.4988 % exactly), within 0.05 %; beta13 up 1 %: Q down 1 % (eq. 21)
    assert g1.simulated == pytest.approx(0.5, abs=0.05)
    assert g1.simulated == pytest.approx(g1.symbolic, abs=0.005)
    assert b13.simulated == pytest.approx(-1.0, abs=0.05)
    assert b13.simulated == pytest.approx(b13.symbolic, abs=0.005)
    assert found[("b13", "f0")].simulated == pytest.approx(0, abs=0.005)


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "ideal.sp").read_text() == proof.deck()


# the comparison, just either side of each tolerance

@pytest.mark.parametrize("db, holds", [(DB_TOLERANCE * 0.99, True), (DB_TOLERANCE * 1.01, False)])
def test_magnitude_tolerance(db, holds):
    expected = np.array([1.0, 0.5, 0.1 + 0.1j])
    simulated = expected * np.array([1, 10 ** (db / 20), 1])
    assert proof.deviation("case", F, simulated, expected).holds is holds


@pytest.mark.parametrize("deg, holds", [(DEG_TOLERANCE * 0.99, True), (DEG_TOLERANCE * 1.01, False)])
def test_phase_tolerance(deg, holds):
    expected = np.array([1.0, -1.0, 1j])
    simulated = expected * np.exp(1j * np.radians([0, deg, 0]))
    assert proof.deviation("case", F, simulated, expected).holds is holds


def test_phase_wraps_across_180_degrees():
    # -179.95 against +179.95 is 0.1 degrees apart, not 359.9
    expected = np.exp(1j * np.radians([179.95, 0, 0]))
    simulated = np.exp(1j * np.radians([-179.95, 0, 0]))
    assert proof.deviation("case", F, simulated, expected).deg == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_largest_deviation_is_picked_in_either_order(order):
    expected = np.ones(3, dtype=complex)
    simulated = expected.copy()
    small, large = order
    simulated[small] = 10 ** (0.001 / 20)
    simulated[large] = 10 ** (0.005 / 20) * np.exp(1j * np.radians(0.05))
    found = proof.deviation("case", F, simulated, expected)
    assert found.db == pytest.approx(0.005, rel=1e-6) and found.db_hz == F[large]
    assert found.deg == pytest.approx(0.05, rel=1e-6) and found.deg_hz == F[large]


def test_mismatched_or_empty_responses_fail():
    with pytest.raises(ProofError):
        proof.deviation("case", F, np.ones(2), np.ones(3))
    with pytest.raises(ProofError):
        proof.deviation("case", F, np.array([1, 0, 1]), np.ones(3))
    with pytest.raises(ProofError):
        proof.deviation("case", F, np.array([1, np.nan, 1]), np.ones(3))


# ngspice's output, missing or garbled

def test_missing_data_fails(tmp_path):
    with pytest.raises(ProofError, match="no data"):
        proof.read_wrdata(tmp_path / "vm_lowpass.txt")


@pytest.mark.parametrize("text, message", [
    ("1e5 1 0\n1e6 0.5 -0.5\nerror: singular matrix\n", "not a row of numbers"),
    ("1e5 1 0\n1e6 0.5\n", "expected frequency"),
    ("1e5 1 0\n1e6 nan 0\n", "expected frequency"),
    ("1e5 1 0\n", "too few"),
    ("", "too few"),
    ("1e6 1 0\n1e5 0.5 0\n", "do not rise"),
])
def test_garbled_data_fails(tmp_path, text, message):
    with pytest.raises(ProofError, match=message):
        proof.read_wrdata(write(tmp_path / "case.txt", text))


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(ProofError, match="ngspice failed"):
        proof.run("* broken\nR1 a 0 1k\n.control\nac dec 10 1 10\nwrdata out.txt v(nowhere)\n.endc\n.end\n", tmp_path)


def test_bandpass_figures_against_a_hand_case():
    # a second-order bandpass with f0 = 1 MHz and Q = 2, read on a fine grid
    frequencies = np.logspace(5, 7, 40001)
    s = 2j * np.pi * frequencies
    w0, q = 2 * np.pi * 1e6, 2.0
    response = (s * w0 / q) / (s**2 + s * w0 / q + w0**2)
    f0, found_q = proof.bandpass_figures(frequencies, response)
    assert f0 == pytest.approx(1e6, rel=1e-6)
    assert found_q == pytest.approx(2.0, rel=1e-5)


def test_bandpass_figures_need_both_edges():
    frequencies = np.logspace(5.9, 6.1, 101)
    s = 2j * np.pi * frequencies
    w0 = 2 * np.pi * 1e6
    with pytest.raises(ProofError, match="-3 dB"):
        proof.bandpass_figures(frequencies, (s * w0) / (s**2 + s * w0 + w0**2))


def test_network_refuses_unknown_inputs_and_values():
    with pytest.raises(ProofError, match="VIN4"):
        proof.network("0", {"VIN4": 1})
    with pytest.raises(ProofError, match="R5"):
        proof.network("0", {"VIN1": 1}, {"R5": 1e3})


def test_f0_of_the_deck_sweep_is_the_specification_f0():
    assert proof.F0 == pytest.approx(1 / (2 * math.pi * 10e3 * 4e-12))
