import math
import re
from pathlib import Path

import pytest

from levbiquadlib import proof, theory
from levbiquadlib.__main__ import main
from levbiquadlib.proof import ProofError

ROOT = Path(__file__).resolve().parents[1]
FORM = "integrating"


def test_every_response_of_the_ideal_network_meets_the_model(tmp_path):
    deviations = proof.compare_cases(tmp_path, FORM)
    assert [entry.name for entry in deviations] == [case.name for case in theory.INTEGRATING.cases]
    for entry in deviations:
        assert entry.holds, entry


def test_sensitivities_on_the_ideal_network(tmp_path):
    found = {(step.name, step.figure): step for step in proof.sensitivities(tmp_path, FORM)}
    # G1 up 1 %: f0 up 0.5 % (0.4988 % exactly); beta21 up 1 %: Q up 0.5 %, within 0.05 %
    g1, b21 = found[("G1", "f0")], found[("b21", "Q")]
    assert g1.simulated == pytest.approx(0.5, abs=0.05)
    assert b21.simulated == pytest.approx(0.5, abs=0.05)
    assert found[("G1", "Q")].simulated == pytest.approx(-0.5, abs=0.05)
    assert found[("b21", "f0")].simulated == pytest.approx(0.5, abs=0.05)
    for step in found.values():
        assert step.simulated == pytest.approx(step.symbolic, abs=0.005), step


def test_symbolic_changes_are_the_square_roots():
    assert proof.symbolic_change({"R1": 1e4 / 1.01}, "f0", FORM) == pytest.approx(100 * (math.sqrt(1.01) - 1))
    assert proof.symbolic_change({"R1": 1e4 / 1.01}, "Q", FORM) == pytest.approx(100 * (1 / math.sqrt(1.01) - 1))
    assert proof.symbolic_change({"b21": 1.01}, "Q", FORM) == pytest.approx(100 * (math.sqrt(1.01) - 1))
    assert proof.symbolic_change({"b11": 1.01}, "Q", FORM) == pytest.approx(100 * (1 / 1.01 - 1))


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "ideal_integrating.sp").read_text() == proof.deck(form=FORM)


def test_command_line_writes_the_committed_deck(tmp_path):
    target = tmp_path / "ideal_integrating.sp"
    assert main(["proof", "--form", FORM, "--deck", str(target)]) == 0
    assert target.read_text() == (ROOT / "benches" / "ideal_integrating.sp").read_text()


def test_deck_says_how_it_was_made_and_sweeps_half_a_step_off_f0():
    text = proof.deck(form=FORM)
    assert "proof --form integrating --deck benches/ideal_integrating.sp" in text.splitlines()[1]
    start, stop = (float(value) for value in re.search(r"^ac dec 50 (\S+) (\S+)$", text, re.M).groups())
    f0, _ = theory.f0_and_q(form=FORM)
    assert start == pytest.approx(f0 / 100 * 10 ** (0.5 / 50), rel=1e-9)
    assert stop == pytest.approx(f0 * 100 * 10 ** (0.5 / 50), rel=1e-9)
    assert text.count("wrdata") == len(theory.INTEGRATING.cases)


def test_missing_response_fails(tmp_path, monkeypatch):
    # a deck that leaves out one case's data must fail the comparison, not skip the case
    written = proof.deck

    def short(folder=".", points=proof.POINTS_PER_DECADE, form="paper"):
        return "\n".join(line for line in written(folder, points, form).splitlines()
                         if "n1_bandpass" not in line) + "\n"

    monkeypatch.setattr(proof, "deck", short)
    with pytest.raises(ProofError, match="n1_bandpass.txt: ngspice wrote no data"):
        proof.compare_cases(tmp_path, FORM)


def test_network_refuses_the_paper_names():
    with pytest.raises(ProofError, match="VIN1"):
        proof.network("0", {"VIN1": 1}, form=FORM)
    with pytest.raises(ProofError, match="R4"):
        proof.network("0", {"VA": 1}, {"R4": 1e3}, form=FORM)


def test_unknown_form_fails():
    with pytest.raises(ProofError, match="integrating"):
        proof.deck(form="integrated")
    with pytest.raises(SystemExit):
        main(["proof", "--form", "integrated"])


def test_command_line_refuses_a_deck_target_that_is_no_file(tmp_path):
    assert main(["proof", "--form", FORM, "--deck", str(tmp_path)]) == 2
    assert tmp_path.is_dir()


def test_command_line_keeps_the_paper_by_default(tmp_path):
    assert main(["proof", "--deck", str(tmp_path / "ideal.sp")]) == 0
    assert (tmp_path / "ideal.sp").read_text() == (ROOT / "benches" / "ideal.sp").read_text()


def test_report_names_the_read_point_and_the_largest_deviations():
    text = proof.report(FORM)
    assert "sensitivities on the bandpass at N1 (VA and VE driven)" in text
    assert "outside" not in text
    assert re.search(r"^largest: \S+ dB \(\w+\), \S+ deg \(\w+\)$", text, re.M)
    assert "b21 up 1 %: Q +0.4988 simulated, +0.4988 sympy" in text


def test_g1_on_the_transistor_block_without_leads(tmp_path):
    step = proof.block_g1(tmp_path, leads=(0, 0))
    assert step.g1 == pytest.approx(1.0, abs=0.05)
    assert step.f0_per_g1 == pytest.approx(0.5, abs=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: Cp1 across R1 gives DDCC1 a lead of w R1 Cp1, so G1 moves "
                                       "the loop's phase as well and f0 by 0.585 % for 1 % (signoff/pending)")
def test_g1_on_the_transistor_block_as_built(tmp_path):
    assert proof.block_g1(tmp_path).f0_per_g1 == pytest.approx(0.5, abs=0.05)


def test_g1_step_must_shorten_r1(tmp_path):
    with pytest.raises(proof.ProofError, match="shorter"):
        proof.block_g1(tmp_path, length=4.59)


def test_g1_needs_the_vm_deck_s_end_of_ac_mark(tmp_path, monkeypatch):
    deck = tmp_path / "vm.sp"
    deck.write_text("* a deck without the mark that ends its AC part\n.end\n")
    monkeypatch.setattr(proof, "BLOCK_DECK", deck)
    with pytest.raises(proof.ProofError, match="no '"):
        proof.block_g1(tmp_path)


def test_g1_reads_q_at_n1_alone():
    part = proof.BLOCK_DECK.read_text().split(proof.AC_END)[0]
    assert "let bandpass_db = db(ac1.v(xb.n1))" in part
    assert part.count("print f0 q ") == 1 and "let q = q_vout" not in part
