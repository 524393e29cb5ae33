import csv
from pathlib import Path

import pytest

from levbiquadlib import passives, spice
from levbiquadlib.prims.mim import MimArray
from levbiquadlib.prims.res import PolyResistor

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/cells.toml"
CORNERS = {"tt": ("nom", "nom"), "ss": ("low", "low"), "ff": ("high", "high")}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    PolyResistor(10e3, r0="A", r1="B", body="VSS", name="res").write(folder)
    MimArray(4e-12, top="TOP", bottom="BOT", name="mim").write(folder)
    return folder


def test_corners_are_those_of_the_configuration():
    corners = spice.corners(CONFIG)
    assert {name: (entry.get("res", "nom"), entry.get("cap", "nom")) for name, entry in corners.items()} == CORNERS


# the hand values against ngspice on the same netlists, with the benches of signoff/cells.toml

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell, figure, scale", [("res", "r_kohm", 1e3), ("mim", "c_pf", 1e-12)])
def test_hand_value_matches_ngspice(netlists, corner, cell, figure, scale):
    deck = (ROOT / f"benches/cells/{cell}.sp").read_text()
    figures = spice.run(deck, [str(netlists / f"{cell}.spice")], corner, limits=CONFIG)
    hand = passives.hand_value(netlists / f"{cell}.spice", *CORNERS[corner])
    assert figures[figure] * scale == pytest.approx(hand, rel=1e-3)


def test_corner_spread_has_the_kit_sense(netlists):
    r = {corner: passives.hand_value(netlists / "res.spice", *CORNERS[corner]) for corner in CORNERS}
    c = {corner: passives.hand_value(netlists / "mim.spice", *CORNERS[corner]) for corner in CORNERS}
    # sheet 1700 and 2300 ohm/sq about 2000, heads 0.875 and 1.125
    assert r["ss"] / r["tt"] == pytest.approx(0.851, abs=0.003)
    assert r["ff"] / r["tt"] == pytest.approx(1.149, abs=0.003)
    # 1.78 and 2.23 fF/um2 about 2, dw 0.055 and 0.245 um about 0.15 on 11.03 um units
    assert c["ss"] / c["tt"] == pytest.approx(0.875, abs=0.003)
    assert c["ff"] / c["tt"] == pytest.approx(1.134, abs=0.003)


# the comparison with a sign-off run's values

def values_file(path: Path, netlists: Path, scale: dict[str, float], drop: str | None = None, text: str | None = None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, cell, unit in (("res_corners", "res", 1e3), ("mim_corners", "mim", 1e-12)):
            for corner, (res, cap) in CORNERS.items():
                if drop == f"{row} {corner}":
                    continue
                value = passives.hand_value(netlists / f"{cell}.spice", res, cap) / unit * scale.get(f"{row} {corner}", 1)
                writer.writerow([row, corner, text if text and corner == "ss" else f"{value:.6f}", "", "extracted"])
    return path


def run_compare(path, netlists):
    return passives.compare(path, CONFIG, netlists, {"res_corners": ("res", 1e3), "mim_corners": ("mim", 1e-12)})


def test_values_at_the_hand_value_pass(tmp_path, netlists):
    lines = run_compare(values_file(tmp_path / "values.csv", netlists, {}), netlists)
    assert len(lines) == 6


@pytest.mark.parametrize("key", ["res_corners ss", "mim_corners ff"])
@pytest.mark.parametrize("factor", [0.9899, 1.0101])
def test_a_value_just_past_the_tolerance_fails(tmp_path, netlists, key, factor):
    path = values_file(tmp_path / "values.csv", netlists, {key: factor})
    with pytest.raises(passives.PassiveError, match=key.split()[0]):
        run_compare(path, netlists)


@pytest.mark.parametrize("factor", [0.9901, 1.0099])
def test_a_value_just_inside_the_tolerance_passes(tmp_path, netlists, factor):
    run_compare(values_file(tmp_path / "values.csv", netlists, {"res_corners ff": factor}), netlists)


def test_a_missing_corner_fails(tmp_path, netlists):
    path = values_file(tmp_path / "values.csv", netlists, {}, drop="mim_corners tt")
    with pytest.raises(passives.PassiveError, match="no mim_corners at tt"):
        run_compare(path, netlists)


def test_a_garbled_value_fails(tmp_path, netlists):
    path = values_file(tmp_path / "values.csv", netlists, {}, text="8.4k")
    with pytest.raises(passives.PassiveError, match="unreadable"):
        run_compare(path, netlists)


def test_a_missing_values_file_fails(tmp_path, netlists):
    with pytest.raises(passives.PassiveError):
        run_compare(tmp_path / "absent.csv", netlists)


def test_a_netlist_with_other_devices_fails(tmp_path):
    path = tmp_path / "odd.spice"
    path.write_text(".subckt odd A B\nXM0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(passives.PassiveError, match="not a resistor strip"):
        passives.hand_value(path)


def test_the_command_fails_on_a_missing_run(tmp_path, capsys):
    assert passives.main([str(tmp_path / "values.csv")]) == 1
    assert capsys.readouterr().err.startswith("passives: ")


# Magic's extracted form and the stand-in for the capacitor row

MAGIC = """* mim, extracted by Magic
.subckt mim TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 BOT TOP 1.9731e-13
Cw1 BOT untied_substrate 3.82087e-14
Rsubstrate untied_substrate 0 1m
.ends mim
"""


def test_extracted_units_and_plate_wiring_are_read(tmp_path):
    path = tmp_path / "mim.spice"
    path.write_text(MAGIC)
    strips, units, between = passives.netlist_devices(path)
    assert strips == [] and units == [(11.03, 11.03)] * 2
    assert between == pytest.approx(1.9731e-13)
    unit = 2e-15 * (11.03 + 0.15) ** 2
    assert passives.hand_value(path) == pytest.approx(2 * unit + 1.9731e-13)
    assert passives.hand_value(path, wiring=False) == pytest.approx(2 * unit)


@pytest.mark.parametrize("request_factor, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_devices_against_the_request_just_past_two_percent(tmp_path, request_factor, passes):
    path = tmp_path / "mim.spice"
    path.write_text(MAGIC)
    devices = 2 * 2e-15 * (11.03 + 0.15) ** 2
    request = devices / request_factor
    if passes:
        assert "between the plates" in passives.devices_against_request(path, request)
    else:
        with pytest.raises(passives.PassiveError, match="outside"):
            passives.devices_against_request(path, request)


def test_an_unreadable_capacitor_line_fails(tmp_path):
    path = tmp_path / "mim.spice"
    path.write_text(MAGIC.replace("1.9731e-13", "197f"))
    with pytest.raises(passives.PassiveError, match="unreadable capacitor"):
        passives.netlist_devices(path)
