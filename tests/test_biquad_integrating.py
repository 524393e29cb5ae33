import math
import sys
from pathlib import Path

import pytest

from levbiquadlib import theory
from levbiquadlib.blocks.biquad import LEADS, Biquad
from levbiquadlib.units import QuantityError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "integrating"))
import block  # noqa: E402

# the theory's node names against the integrating biquad's pins and nets
PIN = {"N1": "N1", "N2": "N2", "X1": "X1", "X2": "X2", "VOUT": "VOUT", "IOUT": "IOUT", "VR": "VR",
       "VA": "VA", "VB": "VB", "VC": "VC", "VD": "VD", "VE": "VE", theory.GROUND: "VCM"}


def instances(text: str) -> dict[str, list[str]]:
    body = text[text.index(".subckt biquad_integrating "):]
    return {line.split()[0]: line.split()[1:] for line in body.splitlines() if line.startswith("X")}


def test_netlist_is_the_theory_network():
    found = instances(Biquad(form="integrating").spice())
    for ddcc in theory.INTEGRATING.ddccs:
        nets = found[f"XD{ddcc.name}"]
        assert nets[3:8] == [PIN[node] for node in (ddcc.y1, ddcc.y2, ddcc.y3, ddcc.x, ddcc.z)]
    for element in theory.INTEGRATING.resistors + theory.INTEGRATING.capacitors:
        assert found[f"X{element.name}"][:2] == [PIN[element.a], PIN[element.b]], element.name


def test_leads_sit_across_r1_and_r2():
    block_ = Biquad(form="integrating")
    found = instances(block_.spice())
    assert found["XCP1"] == ["X1", "VR", "biquad_integrating_cp1"]
    assert found["XCP2"] == ["X2", "VCM", "biquad_integrating_cp2"]
    for name, value in zip(("Cp1", "Cp2"), LEADS):
        assert block_.leads[name].value == pytest.approx(value, rel=0.01)
    assert ".subckt biquad_integrating_cp1 TOP BOTTOM" in block_.spice()


def test_a_zero_lead_is_left_out():
    found = instances(Biquad(form="integrating", leads=(0, 300e-15)).spice())
    assert "XCP1" not in found and "XCP2" in found


@pytest.mark.parametrize("leads", [(2.01e-12, 0), (-1e-15, 0), ("7q", 0), (1e-12,), None])
def test_bad_leads_name_their_argument(leads):
    if leads is None:
        with pytest.raises(QuantityError) as error:
            Biquad(leads=(1e-12, 1e-12))
    else:
        with pytest.raises(QuantityError) as error:
            Biquad(form="integrating", leads=leads)
    assert error.value.argument == "leads"


def test_leads_at_their_limit():
    Biquad(form="integrating", leads=(2e-12, 2e-12))


def test_generated_benches_are_committed():
    for name, text in (("vm.sp", block.vm()), ("supply.sp", block.supply()), ("startup.sp", block.startup())):
        assert (ROOT / "benches" / "integrating" / name).read_text() == text, name


def test_vm_prints_every_figure_of_the_specification():
    text = block.vm()
    for figure in ("f0_err_pct", "q", "notch_db", "ring_atten_db", "ap_phase_deg", "vm_lp_db", "vm_bp_db",
                   "vm_hp_db", "vm_notch_db", "vm_ap_db", "tam_bp_us"):
        assert f"let {figure} =" in text or f"meas ac {figure} " in text, figure
    # q of N1 first, then q of the bandpass at VOUT with VA alone
    first, second = text.index("print f0 q "), text.index("let q = q_vout\nprint q\n")
    assert "let bandpass_db = db(ac1.v(xb.n1))" in text[:first]
    assert "let vout_db = db(ac4.v(vout))" in text[first:second]
    # 200 fF on VOUT and IOUT into VCM through a 0 V source
    assert "Cv vout vcm 200f" in text and "Vout iout vcm 0" in text


def test_replicas_are_the_blocks_own_elements():
    text = block.vm()
    model, _, length, strips = Biquad(form="integrating").resistor_unit()
    assert f"XRr rr 0 0 {model} l={length:g} mult=10000" in text
    assert f"let r_sim = -{strips}/real(ac1.i(vrr)[0])" in text
    plate, width, _, units = Biquad(form="integrating").capacitor_unit()
    assert f"XCr cr 0 {plate} w={width:g}" in text
    assert f"let c_sim = -{units}*imag" in text


def test_startup_watches_every_node_of_the_filter():
    text = block.startup()
    for node in block.FILTER_NODES + tuple(f"{instance}.a" for instance in block.INSTANCES):
        assert f"find v({node}) at=20u" in text, node
    assert "pwl(0 0 10u {vdd})" in text


def test_nodesets_name_each_level_once():
    values = " ".join(line.split(" ", 1)[1] for line in block.nodesets())
    names = [item.split("=")[0] for item in values.split()]
    assert len(names) == len(set(names))
    assert len(names) == len(block.FILTER_NODES) + 3 * len(block.LEVELS) + 2 * len(block.PLUS) + len(block.MINUS)
    assert all(0 < float(item.split("=")[1]) < 1.4 for item in values.split())


def test_ideal_f0_of_the_form():
    f0, q = theory.f0_and_q(form="integrating")
    assert f0 == pytest.approx(1 / (2 * math.pi * 10e3 * 4e-12))
    assert q == pytest.approx(1)
