# ----------------------------------------------------------------------
# test_pixel_pwm.py                PWM pixel schematic as netlisted
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mespix import magic, xschem
from mespix.primitives import switch

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem/sky130/pixel_pwm.sch"
PORTS = "pd vrst rst rst_b az az_b vramp vfunc out sel sel_b col vdd vss".split()

# prefix -> (a, b, phase, complement, NMOS width, PMOS width)
SWITCHES = {
    "MRST": ("vrst", "pd", "rst", "rst_b", 0.84, 0.84),
    "MSW":  ("vfunc", "hold", "out", "out_b", 0.84, 1.68),
    "MSEL": ("hold", "col", "sel", "sel_b", 0.84, 0.84),
}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem.netlist(SCHEMATIC, tmp_path_factory.mktemp("xschem")).read_text()


def subcircuit(text: str, name: str) -> tuple[list[str], list[str]]:
    """Ports and element lines of one .subckt."""
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert match, f"no .subckt {name}"
    lines = [line for line in match[2].splitlines() if line and not line.startswith("*")]
    return match[1].split(), lines


def elements(lines: list[str]) -> dict:
    """{instance: (model, nets, parameters)} of the element lines."""
    found = {}
    for line in lines:
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nets[-1], nets[:-1], values)
    return found


# ----------------------------------------------------------------------
# Ports and hierarchy
# ----------------------------------------------------------------------

def test_ports_in_the_order_of_the_port_table(netlist):
    ports, _ = subcircuit(netlist, "pixel_pwm")
    assert ports == PORTS


def test_the_signed_off_comparator_is_instanced_once(netlist):
    _, lines = subcircuit(netlist, "pixel_pwm")
    found = elements(lines)
    assert [name for name, (model, _, _) in found.items() if model == "comparator"] == ["x1"]
    assert found["x1"][1] == ["pd", "vramp", "az", "az_b", "out", "out_b", "vdd", "vss"]
    comparator_ports, _ = subcircuit(netlist, "comparator")
    assert comparator_ports == "vin vramp az az_b out out_b vdd vss".split()


def test_no_ideal_element(netlist):
    _, lines = subcircuit(netlist, "pixel_pwm")
    assert lines
    assert all(line[0] in "xX" for line in lines), [line for line in lines if line[0] not in "xX"]


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def test_photodiode_and_hold_capacitor(netlist):
    found = elements(subcircuit(netlist, "pixel_pwm")[1])
    model, nets, values = found["XD1"]
    assert (model, nets) == ("sky130_fd_pr__diode_pw2nd_05v5", ["vss", "pd"])
    assert (float(values["area"]), float(values["perim"])) == (100.0, 40.0)
    model, nets, values = found["XC1"]
    assert (model, nets) == ("sky130_fd_pr__cap_mim_m3_1", ["hold", "vss"])
    assert (float(values["W"]), float(values["L"])) == (10.32, 10.32)


@pytest.mark.parametrize("prefix", sorted(SWITCHES))
def test_switches_match_the_switch_primitive(netlist, prefix):
    a, b, phase, complement, w_n, w_p = SWITCHES[prefix]
    layout = switch.placement("tgate", w_n, 0.15, w_p, prefix=prefix)
    terminals = {"a": a, "b": b, "phase": phase, "complement": complement, "vss": "vss", "vdd": "vdd"}
    found = elements(subcircuit(netlist, "pixel_pwm")[1])
    for part in layout.parts.values():
        model, nets, values = found[f"X{part.name}"]
        assert model == f"sky130_fd_pr__{part.kind}_01v8", part.name
        assert nets == [terminals[part.nets[terminal]] for terminal in "dgsb"], part.name
        assert (float(values["W"]), float(values["L"])) == pytest.approx((part.w, part.l)), part.name
    names = {f"X{part.name}" for part in layout.parts.values()}
    assert {name for name in found if name.startswith(f"X{prefix}")} == names


def test_sample_switch_dummies_are_half_size(netlist):
    found = elements(subcircuit(netlist, "pixel_pwm")[1])
    for main, dummies in (("XMSWNM", ("XMSWNDA", "XMSWNDB")), ("XMSWPM", ("XMSWPDA", "XMSWPDB"))):
        for dummy in dummies:
            assert float(found[dummy][2]["W"]) == pytest.approx(float(found[main][2]["W"]) / 2)


# ----------------------------------------------------------------------
# Netlister
# ----------------------------------------------------------------------

def test_missing_block_symbol_fails(tmp_path):
    with pytest.raises(magic.ToolFailed, match="x1 in missing_block.sch"):
        xschem.netlist(ROOT / "tests/cases/xschem/missing_block.sch", tmp_path)
