from pathlib import Path

import numpy as np
import pytest

from levbiquadlib.gmid import Tables
from levbiquadlib.units import QuantityError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tables():
    return Tables()


def test_table_covers_every_corner_and_finger(tables):
    for device, widths in (("nfet_01v8_lvt", (0.5, 1.0)), ("pfet_01v8_lvt", (1.0, 2.0))):
        for corner in ("tt", "ss", "ff"):
            for width in widths:
                curve = tables.curve(device, corner, width, 0.5 if device.startswith("n") else 1.0)
                assert np.all(np.diff(curve.id_per_w) > 0)


def test_weak_inversion_gm_id_against_hand(tables):
    # gm/Id tops out at 1/(n Ut); n between 1.2 and 1.6 at 27 C gives 24 to 32 /V
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        curve = tables.curve(device, "tt", 1.0, 1.0)
        assert 24 < curve.gm_id.max() < 32


def test_strong_inversion_square_law_against_hand(tables):
    # Id/W four times over when the overdrive doubles, within 30 %
    curve = tables.curve("nfet_01v8_lvt", "tt", 1.0, 1.0)
    low = curve.at_gm_id(8.0)
    vth = low["vgs"] - 2 / 8.0
    high_vgs = vth + 2 * (low["vgs"] - vth)
    ratio = np.interp(high_vgs, curve.vgs, curve.id_per_w) / low["id_per_w"]
    assert 2.8 < ratio < 5.2


def test_slow_corner_needs_more_vgs(tables):
    tt = tables.lookup("pfet_01v8_lvt", 2.0, 0.35, 16.0, "tt")
    ss = tables.lookup("pfet_01v8_lvt", 2.0, 0.35, 16.0, "ss")
    ff = tables.lookup("pfet_01v8_lvt", 2.0, 0.35, 16.0, "ff")
    assert ff["vgs"] < tt["vgs"] < ss["vgs"]


def test_lookup_outside_the_table_fails(tables):
    with pytest.raises(QuantityError) as error:
        tables.lookup("nfet_01v8_lvt", 1.0, 0.5, 40.0)
    assert error.value.argument == "gm_id"
    with pytest.raises(QuantityError) as error:
        tables.lookup("nfet_01v8_lvt", 0.42, 0.5, 15.0)
    assert error.value.argument == "w"
    with pytest.raises(QuantityError) as error:
        tables.lookup("nfet_01v8_lvt", 1.0, 0.3, 15.0)
    assert error.value.argument == "l"
    with pytest.raises(QuantityError) as error:
        tables.lookup("nokit_fet", 1.0, 0.5, 15.0)
    assert error.value.argument == "device"


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(ValueError, match="row 3 is garbled"):
        Tables(CASES / "gmid_garbled.csv")
    with pytest.raises(ValueError, match="columns"):
        Tables(CASES / "gmid_columns.csv")
    with pytest.raises(FileNotFoundError):
        Tables(tmp_path / "none.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("device,corner,w,l,vgs,id_per_w,gm_id,gds_id,cgg_per_w,cdd_per_w\n")
    with pytest.raises(ValueError, match="no rows"):
        Tables(empty)
