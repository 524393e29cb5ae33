import importlib.util
import math
from pathlib import Path

import pytest

from levbiquadlib import spice

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("vm_bench", ROOT / "benches" / "vm.py")
vm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vm)

R = 1e3


def tank(name: str, node: str, f0: float, q: float) -> list[str]:
    """A 1 kOhm source into a parallel LC: a bandpass of gain 1 at f0 with that q."""
    omega = 2 * math.pi * f0
    return [f"R{name} in {node} {R:g}", f"L{name} {node} 0 {R / (q * omega):.9g}",
            f"C{name} {node} 0 {q / (R * omega):.9g}"]


def run(tmp_path, elements: list[str], start: float | None = 4e6, response: str = "v(out)",
        meas: bool = False) -> dict[str, float]:
    """q_t of the response climbed to from start, or from the f0 of filter_figures with meas."""
    lines = ["* band_q test", "V1 in 0 dc 0 ac 1", *elements, ".control", "ac dec 50 10k 1g"]
    if meas:
        lines += ["let bandpass_db = db(v(out))", "let notch_vm_db = db(v(out))", "let f0_ref = 1",
                  *vm.filter_figures(high=10), "print q"]
    elif start is not None:
        lines.append(f"let f0 = {start:g}")
    lines += [*vm.band_q("t", response, "ac1"), ".endc", ".end", ""]
    return spice.parse_figures(spice.execute("\n".join(lines), tmp_path, timeout=60))


def edge(side: str, frequency: float, q: float = 1.0) -> float:
    """The f0 that puts the band's -3 dB point of that side at frequency."""
    root, half = math.sqrt(1 + 1 / (4 * q * q)), 1 / (2 * q)
    return frequency / (root + half if side == "high" else root - half)


@pytest.mark.parametrize("q", [1.0, 2.0, 0.7])
def test_q_of_a_tank_against_hand_and_meas(tmp_path, q):
    figures = run(tmp_path, tank("a", "out", 4e6, q), meas=True)
    assert figures["q_t"] == pytest.approx(q, rel=2e-3)
    assert figures["q_t"] == pytest.approx(figures["q"], rel=1e-4)


@pytest.mark.parametrize("side, inside, outside", [("high", 29.7e6, 30.3e6), ("low", 0.505e6, 0.495e6)])
def test_a_band_edge_just_past_the_window_prints_zero(tmp_path, side, inside, outside):
    centre = edge(side, inside)
    assert run(tmp_path, tank("a", "out", centre, 1.0), centre)["q_t"] == pytest.approx(1.0, rel=2e-3)
    centre = edge(side, outside)
    assert run(tmp_path, tank("a", "out", centre, 1.0), centre)["q_t"] == 0


@pytest.mark.parametrize("gains", [(1.0, 0.5), (0.5, 1.0)])
@pytest.mark.parametrize("start, q", [(1.1e6, 4.0), (18e6, 8.0)])
def test_the_peak_nearest_f0_is_read_whichever_is_higher(tmp_path, gains, start, q):
    elements = [*tank("a", "a", 1e6, 4.0), *tank("b", "b", 20e6, 8.0),
                f"Ea out1 0 a 0 {gains[0]}", f"Eb out out1 b 0 {gains[1]}"]
    assert run(tmp_path, elements, start)["q_t"] == pytest.approx(q, rel=0.02)


def test_a_dip_under_3_db_that_rises_again_prints_zero(tmp_path):
    # 4 MHz at Q 0.7 less 30 MHz at Q 1: past the peak it falls 1.9 dB and rises again
    elements = [*tank("a", "a", 4e6, 0.7), *tank("b", "b", 30e6, 1.0), "Ea out1 0 a 0 1", "Eb out out1 b 0 -1"]
    assert run(tmp_path, elements)["q_t"] == 0
    elements[-1] = "Eb out out1 b 0 0"
    assert run(tmp_path, elements)["q_t"] == pytest.approx(0.7, rel=2e-3)


def test_a_rise_to_the_window_edge_prints_zero(tmp_path):
    assert run(tmp_path, ["C1 in out 1.59p", "R1 out 0 1k"])["q_t"] == 0


def test_a_flat_response_prints_zero(tmp_path):
    assert run(tmp_path, ["R1 in out 1k", "R2 out 0 1k"])["q_t"] == 0


def test_a_missing_response_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, tank("a", "out", 4e6, 1.0), response="v(nowhere)")


def test_a_garbled_response_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, tank("a", "out", 4e6, 1.0), response="v(out")


def test_a_missing_f0_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, tank("a", "out", 4e6, 1.0), start=None)
