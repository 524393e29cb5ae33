import importlib.util
import math
from pathlib import Path

import pytest

from levbiquadlib import characterise
from levbiquadlib.characterise import CharacterisationError, integrating_comparison, integrating_values

ROOT = Path(__file__).resolve().parents[1]
F0 = 1 / (2 * math.pi * 10e3 * 4e-12)


def ideal(**changes) -> dict[str, float]:
    figures = {}
    for place in "123":
        figures[f"ddcc_ac.alpha_{place}_db"] = 0.0
        figures[f"ddcc_ac.alpha_{place}_deg"] = 0.0
        for port in "123":
            figures[f"ddcc_ac.beta{port}_{place}_db"] = 0.0
            figures[f"ddcc_ac.beta{port}_{place}_deg"] = 0.0
            figures[f"ddcc_ac.cy{port}_{place}_ff"] = 0.0
        figures[f"ddcc_ac.cz_{place}_ff"] = 0.0
    figures |= {"ddcc_char.rz_m_mid_kohm": 1e9, "ddcc_char.rz_p_mid_kohm": 1e9, "vm.r_sim": 10e3, "vm.c_sim": 4e-12,
                "vm.f0": F0, "vm.q": 1.0, "vm.notch_db": 60.0}
    return figures | changes


def by_name(rows):
    return {name: (model, bench) for name, model, bench in rows}


def test_ideal_figures_give_the_ideal_filter():
    rows = by_name(integrating_comparison(ideal()))
    assert rows["f0 MHz"][0] == pytest.approx(F0 / 1e6, rel=1e-4)
    assert rows["Q"][0] == pytest.approx(1.0, abs=1e-4)
    assert rows["notch dB"][0] > 60


@pytest.mark.parametrize("phase, rises", [(-2.0, True), (2.0, False)])
def test_a_lag_of_alpha1_raises_q_and_a_lead_lowers_it(phase, rises):
    q = by_name(integrating_comparison(ideal(**{"ddcc_ac.alpha_1_deg": phase})))["Q"][0]
    assert (q > 1.02) == rises and (q < 0.98) == (not rises)


def test_beta21_up_1_percent_moves_q_by_half_a_percent():
    up = 20 * math.log10(1.01)
    q = by_name(integrating_comparison(ideal(**{"ddcc_ac.beta1_2_db": up})))["Q"][0]
    assert q == pytest.approx(1.005, abs=0.0005)


def test_z_resistance_at_n1_fills_the_notch():
    notch = by_name(integrating_comparison(ideal(**{"ddcc_char.rz_m_mid_kohm": 1000.0})))["notch dB"][0]
    # R gz1 = 0.01 leaves a residue of about 1 % of the passband
    assert 36 < notch < 44


def test_node_capacitance_sums_the_inputs_on_n1():
    values = integrating_values(ideal(**{"ddcc_ac.cy1_1_ff": 60.0, "ddcc_ac.cy1_2_ff": 61.0,
                                         "ddcc_ac.cy1_3_ff": 62.0, "ddcc_ac.cz_1_ff": 50.0, "ddcc_ac.cy3_1_ff": 45.0}))
    assert values["cN1"] == pytest.approx(233e-15)
    assert values["cN2"] == pytest.approx(45e-15)
    assert values["gz1"] == pytest.approx(1e-12)


def test_a_missing_figure_fails_by_name():
    figures = ideal()
    del figures["ddcc_ac.beta3_1_deg"]
    with pytest.raises(CharacterisationError, match="beta3_1_deg"):
        integrating_comparison(figures)


def test_a_non_finite_figure_fails():
    with pytest.raises(CharacterisationError, match="nan"):
        integrating_comparison(ideal(**{"vm.q": float("nan")}))


def test_a_non_physical_replica_fails():
    with pytest.raises(CharacterisationError, match="R1"):
        integrating_comparison(ideal(**{"vm.r_sim": -10e3}))


def write_runs(folder: Path, figures: dict[str, float]) -> None:
    for bench in ("ddcc_ac", "ddcc_char", "vm"):
        log = folder / bench / "tt" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"{name.split('.', 1)[1]} = {value:.6e}\n" for name, value in figures.items()
                               if name.startswith(bench + ".")))


def test_command_line_reads_a_run_folder(tmp_path, capsys):
    write_runs(tmp_path, ideal())
    assert characterise.main(["--form", "integrating", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:3] == ["f0", "MHz", f"{F0 / 1e6:.4g}"]


def test_command_line_without_tt_fails(tmp_path, capsys):
    write_runs(tmp_path, ideal())
    (tmp_path / "vm" / "tt").rename(tmp_path / "vm" / "ss")
    for bench in ("ddcc_ac", "ddcc_char"):
        (tmp_path / bench / "tt").rename(tmp_path / bench / "ss")
    assert characterise.main(["--form", "integrating", str(tmp_path)]) == 2
    assert "no run at tt" in capsys.readouterr().err


@pytest.fixture(scope="module")
def attempts():
    spec = importlib.util.spec_from_file_location("integrating_attempts", ROOT / "benches" / "integrating" / "attempts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_built_attempt_is_the_committed_block(attempts, tmp_path):
    paths = {Path(path).stem: Path(path).read_text() for path in attempts.netlists("B2", tmp_path)}
    assert paths["biquad_integrating"] == (ROOT / "netlists" / "biquad_integrating.spice").read_text()
    for cell in ("ddcc_integrating", "ddcc_integrating_minus"):
        assert paths[cell] == (ROOT / "netlists" / f"{cell}.spice").read_text()


def test_node_a_on_a_mim_replaces_every_finger(attempts):
    text = (ROOT / "netlists" / "ddcc_integrating_minus.spice").read_text()
    moved = attempts.on_mim(text)
    assert attempts.NODE_A_MOS not in moved
    assert moved.count(attempts.NODE_A_MIM) == 1
    assert len(moved.splitlines()) == len(text.splitlines()) - text.count(attempts.NODE_A_MOS) + 1


def test_node_a_on_a_mim_needs_the_fingers(attempts):
    with pytest.raises(ValueError, match="node a"):
        attempts.on_mim("* no cell here\n")


@pytest.mark.parametrize("text", ["1,x", "-1", "2001", ""])
def test_grid_refuses_bad_leads(attempts, text):
    with pytest.raises(ValueError):
        attempts.femtofarads(text)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_later_folder_takes_the_place_of_an_earlier_one(tmp_path, capsys, order):
    folders = []
    for index, q in enumerate((0.9, 1.1)):
        folder = tmp_path / f"run{index}"
        write_runs(folder, ideal(**{"vm.q": q}))
        folders.append(str(folder))
    assert characterise.main(["--form", "integrating", *(folders[i] for i in order)]) == 0
    bench_q = capsys.readouterr().out.splitlines()[2].split()[-1]
    assert float(bench_q) == pytest.approx((0.9, 1.1)[order[1]])


def test_the_paper_form_reads_one_folder(tmp_path, capsys):
    assert characterise.main([str(tmp_path), str(tmp_path)]) == 2
    assert "one folder" in capsys.readouterr().err
