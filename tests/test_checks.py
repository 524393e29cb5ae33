import re
import subprocess
import sys
from pathlib import Path

import pytest

from levbiquadlib.checks import main

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import check_cases as cases  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DDCC_CELLS = ("ddcc", "ddcc_minus", "ddcc_out", "ddcc_integrating", "ddcc_integrating_minus")


def run(capsys, *paths):
    status = main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def only(lines, pattern):
    return [line for line in lines if re.search(pattern, line)]


# clean layouts

@pytest.mark.parametrize("build, rings, rows", [
    (cases.guarded_pair, 1, 1),
    (cases.guarded_mirror, 1, 1),
    (cases.guarded_resistor, 1, 0),
    (cases.mim, 0, 0),
])
def test_clean_cells_pass(tmp_path, capsys, build, rings, rows):
    path = cases.write(tmp_path / "clean.gds", build())
    status, out, _ = run(capsys, path)
    assert status == 0
    assert len(out) == 1
    assert re.match(rf"clean\.gds: {rings} rings? and {rows} rows? of two or more devices judged, no failure", out[0])


@pytest.mark.parametrize("name", DDCC_CELLS)
def test_ddcc_cells_pass(capsys, name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views first")
    status, out, _ = run(capsys, path)
    assert status == 0, "\n".join(out)
    assert out[0].startswith(f"{name}.gds: 6 rings and ")


# rings

def test_ring_with_a_gap_of_one_pitch_is_open(tmp_path, capsys):
    cell = cases.guarded_pair()
    x, _ = cases.open_ring(cell, cases.PITCH)
    status, out, _ = run(capsys, cases.write(tmp_path / "open.gds", cell))
    assert status == 1
    assert only(out, rf"^open\.gds: p-tap ring at \(.*\): open, the tap breaks off at \({x:.3f}, ")


def test_side_without_contacts_fails(tmp_path, capsys):
    cell = cases.guarded_pair()
    assert cases.strip_left_side(cell) > 0
    status, out, _ = run(capsys, cases.write(tmp_path / "bare.gds", cell))
    assert status == 1
    assert out == [line for line in out if "left side" in line]
    assert only(out, r"p-tap ring at \(.*\): no contact on its left side")


@pytest.mark.parametrize("dx, stretch, status", [(0.17, 0.34, 0), (0.175, 0.345, 1)])
def test_contact_gap_limit(tmp_path, capsys, dx, stretch, status):
    cell = cases.guarded_pair()
    assert cases.move_cut(cell, dx) == stretch
    got, out, _ = run(capsys, cases.write(tmp_path / "gap.gds", cell))
    assert got == status
    if status:
        assert out == [line for line in out if "no contact over 0.345 um of its bottom side" in line]
        assert len(out) == 1


@pytest.mark.parametrize("guarded, outside, pattern", [
    (cases.guarded_pair, cases.pair, r"10 NMOS gates at .* lie outside every p-tap ring"),
    (cases.guarded_mirror, cases.mirror, r"14 PMOS gates at .* lie outside every n-tap ring of its n-well"),
    (cases.guarded_pair, cases.resistor, r"xhigh_po resistor of 5 strips at .* lies outside every p-tap ring"),
])
def test_device_outside_every_ring_fails(tmp_path, capsys, guarded, outside, pattern):
    cell = guarded()
    cases.add_outside(cell, outside().layout())
    status, out, _ = run(capsys, cases.write(tmp_path / "outside.gds", cell))
    assert status == 1
    assert len(out) == 1 and re.fullmatch(rf"outside\.gds: {pattern}", out[0])


# rows

def test_finger_moved_one_grid_step_breaks_symmetry(tmp_path, capsys):
    cell = cases.guarded_pair()
    assert cases.pair_gate_nets()[3] == "GA"
    cases.move_finger(cell, 3, 0.005)
    status, out, _ = run(capsys, cases.write(tmp_path / "moved.gds", cell))
    assert status == 1
    assert len(out) == 1
    assert "not mirror-symmetric" in out[0] and "gate GA" in out[0]


# One A finger of four moved by 4 grid steps moves A's centroid by one step, by 8 steps two.
@pytest.mark.parametrize("dx, apart", [(0.02, False), (-0.02, False), (0.04, True), (-0.04, True)])
def test_centroid_limit_in_both_orders(tmp_path, capsys, dx, apart):
    cell = cases.guarded_pair()
    cases.move_finger(cell, 3, dx)
    status, out, _ = run(capsys, cases.write(tmp_path / "centroid.gds", cell))
    assert status == 1
    assert only(out, "not mirror-symmetric")
    found = only(out, "centroids")
    if not apart:
        assert found == []
        return
    assert len(found) == 1
    assert "centroids 0.0100 um apart in x" in found[0]
    left, right = ("GA", "GB") if dx < 0 else ("GB", "GA")
    assert found[0].index(f"gate {left}") < found[0].index(f"gate {right}")


# input that cannot be judged

@pytest.mark.parametrize("name, content", [
    ("empty.gds", b""),
    ("garbled.gds", b"this is no layout\n" * 20),
])
def test_unreadable_file_is_refused(tmp_path, capsys, name, content):
    path = tmp_path / name
    path.write_bytes(content)
    status, out, err = run(capsys, path)
    assert status == 2
    assert out == [] and len(err) == 1 and name in err[0]


def test_truncated_gds_is_refused(tmp_path, capsys):
    whole = cases.write(tmp_path / "whole.gds", cases.guarded_pair()).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    status, _, err = run(capsys, path)
    assert status == 2 and len(err) == 1 and "cut.gds: garbled GDS" in err[0]


def test_missing_file_stops_before_any_is_judged(tmp_path, capsys):
    good = cases.write(tmp_path / "good.gds", cases.guarded_pair())
    status, out, err = run(capsys, good, tmp_path / "missing.gds")
    assert status == 2
    assert out == [] and len(err) == 1 and "missing.gds: no such file" in err[0]


@pytest.mark.parametrize("names, count", [((), 0), (("a", "b"), 2)])
def test_top_cell_count_other_than_one_is_refused(tmp_path, capsys, names, count):
    import gdstk

    path = cases.write(tmp_path / "tops.gds", *(gdstk.Cell(name) for name in names))
    status, _, err = run(capsys, path)
    assert status == 2 and len(err) == 1 and f"{count} top cells" in err[0]


@pytest.mark.parametrize("argv, word", [([], "no GDS file"), (["--fast", "x.gds"], "--fast")])
def test_bad_arguments(capsys, argv, word):
    assert main(argv) == 2
    _, err = capsys.readouterr()
    assert len(err.splitlines()) == 1 and word in err


def test_command_line(tmp_path):
    clean = cases.write(tmp_path / "clean.gds", cases.guarded_pair())
    moved = cases.guarded_pair()
    cases.move_finger(moved, 3, 0.005)
    moved = cases.write(tmp_path / "moved.gds", moved)
    command = [sys.executable, "-m", "levbiquadlib.checks"]
    assert subprocess.run(command + [str(clean)], capture_output=True).returncode == 0
    assert subprocess.run(command + [str(clean), str(moved)], capture_output=True).returncode == 1
