import pytest

from levbiquadlib.units import QuantityError, count, format_si, length_um, quantity, ratio


@pytest.mark.parametrize("text, unit, value", [
    ("4p", "F", 4e-12), ("4pF", "F", 4e-12), ("10k", "Ohm", 1e4), ("10kOhm", "Ohm", 1e4),
    ("1.5u", "A", 1.5e-6), ("3.98meg", "Hz", 3.98e6), ("0.35u", "m", 0.35e-6), ("2e-6", "A", 2e-6),
])
def test_quantities_read(text, unit, value):
    assert quantity(text, unit, "x") == pytest.approx(value)


@pytest.mark.parametrize("text", ["4x", "", "pF", "4 p F", "abc", "1.2.3u", None, True, [4]])
def test_garbled_quantity_fails(text):
    with pytest.raises(QuantityError) as error:
        quantity(text, "F", "c")
    assert error.value.argument == "c"
    assert str(error.value).startswith("c: ")


def test_wrong_unit_fails():
    with pytest.raises(QuantityError, match="r: '10kF' is not in Ohm"):
        quantity("10kF", "Ohm", "r")


def test_range_just_past_each_limit():
    assert quantity("1p", "F", "c", lo=1e-12, hi=2e-12) == 1e-12
    assert quantity("2p", "F", "c", lo=1e-12, hi=2e-12) == 2e-12
    with pytest.raises(QuantityError, match="under the minimum"):
        quantity("0.999p", "F", "c", lo=1e-12)
    with pytest.raises(QuantityError, match="over the maximum"):
        quantity("2.001p", "F", "c", hi=2e-12)


def test_length_in_micrometres():
    assert length_um("0.42u", "w") == 0.42
    assert length_um(0.42, "w") == 0.42
    assert length_um("420n", "w") == 0.42
    with pytest.raises(QuantityError, match="w: .* under the minimum"):
        length_um("0.415u", "w", lo=0.42)
    with pytest.raises(QuantityError, match="positive"):
        length_um(0, "w")


def test_count_and_ratio():
    assert count("4", "m") == 4
    assert ratio("1:1:2", "ratio") == (1, 1, 2)
    for bad in ("1:1.5", "1", "a:b", "1:0", "", "1:-1"):
        with pytest.raises(QuantityError) as error:
            ratio(bad, "ratio")
        assert error.value.argument == "ratio"
    with pytest.raises(QuantityError):
        count(1.5, "m")
    with pytest.raises(QuantityError):
        count(0, "m")


def test_format():
    assert format_si(4e-12, "F") == "4pF"
    assert format_si(10e3, "Ohm") == "10kOhm"
