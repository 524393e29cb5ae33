import importlib.util
from pathlib import Path

import pytest

from levbiquadlib.blocks.ddcc import cells, size

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def attempts():
    spec = importlib.util.spec_from_file_location("attempts", ROOT / "benches" / "attempts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_built_attempt_is_the_committed_cells(attempts, tmp_path):
    paths = {Path(path).stem: Path(path).read_text() for path in attempts.netlists("A6b", tmp_path)}
    for name, (variant, sizing) in cells().items():
        assert paths[name] == sizing.netlist(name, variant), name
    assert "ddcc_out" in paths["biquad"]


def test_the_first_attempt_is_the_first_sizing(attempts, tmp_path):
    paths = {Path(path).stem: Path(path).read_text() for path in attempts.netlists("A0", tmp_path)}
    assert paths["ddcc"] == size().netlist("ddcc", "plus")
    assert paths["ddcc_out"] == size().netlist("ddcc_out", "plus")
    assert size().r_a > 30e3


@pytest.mark.parametrize("argv, word", [(["A9"], "A9"), (["--jobs", "0"], "--jobs"), (["a5"], "a5")])
def test_bad_calls_exit_2_naming_the_argument(attempts, argv, word, capsys):
    with pytest.raises(SystemExit) as stop:
        attempts.main(argv)
    assert stop.value.code == 2
    assert word in capsys.readouterr().err
