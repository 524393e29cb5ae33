import importlib.util
from pathlib import Path

import pytest

from levbiquadlib import theory
from levbiquadlib.blocks.biquad import AREA_MIN, PORTS, Biquad
from levbiquadlib.units import QuantityError

ROOT = Path(__file__).resolve().parents[1]
# the theory's node names against the biquad's pins and nets
PIN = {"N1": "VOUT1", "N3": "VOUT2", "X1": "VOUT4", "X3": "VOUT3", "X2": "X2", "P": "P", "IOUT": "IOUT",
       "VIN1": "VIN1", "VIN2": "VIN2", "VIN3": "VIN3", theory.GROUND: "VCM"}


def instances(text: str) -> dict[str, list[str]]:
    body = text[text.index(".subckt biquad "):]
    return {line.split()[0]: line.split()[1:] for line in body.splitlines() if line.startswith("X")}


def test_netlist_is_the_theory_network():
    found = instances(Biquad().spice())
    for ddcc in theory.DDCCS:
        nets = found[f"XD{ddcc.name}"]
        assert nets[:3] == ["VDD", "VSS", "IBIAS"]
        assert nets[3:8] == [PIN[node] for node in (ddcc.y1, ddcc.y2, ddcc.y3, ddcc.x, ddcc.z)]
        assert nets[8] == {"1": "ddcc_minus", "3": "ddcc", "2": "ddcc_out"}[ddcc.name]
    for element in theory.RESISTORS + theory.CAPACITORS:
        assert found[f"X{element.name}"][:2] == [PIN[element.a], PIN[element.b]], element.name


def test_ports_and_write(tmp_path):
    block = Biquad()
    assert f".subckt biquad {' '.join(PORTS)}" in block.spice()
    path = block.write(tmp_path / "out")
    assert path.read_text() == block.spice()
    assert [p.name for p in path.parent.iterdir()] == ["biquad.spice"]


def test_resistors_hold_the_monte_carlo_area():
    for resistor in Biquad().resistors.values():
        assert resistor.units * resistor.w * resistor.l >= AREA_MIN
        assert resistor.value == pytest.approx(10e3, rel=1e-3)


def test_capacitors_at_the_value():
    for array in Biquad().capacitors.values():
        assert array.value == pytest.approx(4e-12, rel=0.01)


@pytest.mark.parametrize("argument, value", [
    ("r", 5.99e3), ("r", 101e3), ("r", "10kk"), ("r", -10e3),
    ("c", 0.49e-12), ("c", 20.1e-12), ("c", "4q"),
    ("vdd", 1.19), ("vdd", 1.96), ("vdd", float("nan")),
])
def test_bad_values_name_their_argument(argument, value, tmp_path):
    with pytest.raises(QuantityError) as error:
        Biquad(**{argument: value}).write(tmp_path)
    assert error.value.argument == argument
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("argument, value", [("r", 6e3), ("r", 100e3), ("c", 0.5e-12), ("c", 20e-12),
                                             ("vdd", 1.2), ("vdd", 1.95)])
def test_values_at_the_limits_are_taken(argument, value):
    Biquad(**{argument: value})


def test_committed_vm_bench_is_the_generated_one():
    spec = importlib.util.spec_from_file_location("vm_bench", ROOT / "benches" / "vm.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "vm.sp").read_text() == module.deck()


def test_vm_holds_q_at_vout3_and_at_vout1():
    text = (ROOT / "benches" / "vm.sp").read_text()
    first, second = text.index("print f0 q "), text.index("let q = q_vout1\nprint q\n")
    assert "let bandpass_db = db(ac1.v(vout3) + ac3.v(vout3))" in text[:first]
    assert "let vout1_db = db(ac2.v(vout1))" in text[first:second]
