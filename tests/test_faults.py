import shutil
import sys
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_says_it_is_deliberate(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_applies_to_the_tree(patch, tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "levbiquadlib", copy / "levbiquadlib")
    result = subprocess.run(["git", "apply", "--check", "--directory=", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    if result.returncode:
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_y2_fault_moves_the_offset(tmp_path):
    """The patched sizing at tt, schematic level: the half-width Y2 device moves X by more than row 6 allows."""
    from levbiquadlib import spice
    from levbiquadlib.blocks.ddcc import size

    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "levbiquadlib", copy / "levbiquadlib")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "y2_half_width.patch")],
                   cwd=copy, check=True)
    patched = subprocess.run(
        [sys.executable, "-c", "from levbiquadlib.blocks.ddcc import size; import sys; "
         "sys.stdout.write(size().netlist('ddcc', 'plus'))"],
        cwd=copy, capture_output=True, text=True, check=True).stdout
    (tmp_path / "ddcc.spice").write_text(patched)
    (tmp_path / "ddcc_minus.spice").write_text(size().netlist("ddcc_minus", "minus"))
    deck = (ROOT / "benches" / "ddcc_dc.sp").read_text()
    figures = spice.run(deck, [str(tmp_path / "ddcc.spice"), str(tmp_path / "ddcc_minus.spice")], "tt",
                        workdir=str(tmp_path))
    assert abs(figures["x_offset_mv"]) > 15, figures["x_offset_mv"]


def test_ring_fault_is_caught_by_the_ring_check(tmp_path):
    """The patched DDCC drawn in a copy of the tree: the ring check must fail on the pairs left outside."""
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "levbiquadlib", copy / "levbiquadlib")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "ring_deleted.patch")],
                   cwd=copy, check=True)
    subprocess.run([sys.executable, "-c", "from levbiquadlib.blocks.ddcc import cell; cell('ddcc').write('out')"],
                   cwd=copy, capture_output=True, text=True, check=True)
    result = subprocess.run([sys.executable, "-m", "levbiquadlib", "check", "out/ddcc.gds"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "outside every p-tap ring" in result.stdout
