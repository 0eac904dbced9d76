# ----------------------------------------------------------------------
# test_xschem.py                   SG13G2 comparator netlist and kit set-ups
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mespix import magic, xschem
from mespix.blocks.comparator import SIZES

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem/sg13g2/comparator.sch"
SYMBOL = ROOT / "xschem/sg13g2/comparator.sym"

ROLES = {"M1": "input_n", "M2": "source_p", "M3": "switch", "M6": "nor_input_n", "M7": "nor_phase_n",
         "M8": "nor_source_p", "M9": "nor_phase_p", "M10": "output_n", "M11": "output_p"}


def read_devices(text):
    """{instance: (nodes, model, parameters)} of the X lines."""
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        devices[fields[0][1:]] = (positional[:-1], positional[-1], parameters)
    return devices


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    return xschem.netlist(SCHEMATIC, tmp_path_factory.mktemp("xschem_sg13g2"), "sg13g2").read_text()


@pytest.fixture(scope="module")
def devices(text):
    return read_devices(text)


@pytest.fixture(scope="module")
def sky130_devices(tmp_path_factory):
    path = xschem.netlist(ROOT / "xschem/sky130/comparator.sch", tmp_path_factory.mktemp("xschem_sky130"), "sky130")
    return read_devices(path.read_text())


# ----------------------------------------------------------------------
# Ports and devices
# ----------------------------------------------------------------------

def test_ports_follow_the_symbol(text):
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", SYMBOL.read_text(), re.MULTILINE)
    assert pins == ["vin", "vramp", "az", "az_b", "out", "out_b", "vbias", "vdd", "vss"]
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[1:] == ["comparator", *pins]


def test_every_device_is_a_kit_subcircuit(text, devices):
    body = [line for line in text.splitlines() if line and line[0] not in "*."]
    assert len(body) == len(devices) == 19
    models = {name: model for name, (nodes, model, parameters) in devices.items()}
    assert sorted(name for name, model in models.items() if model == "cap_cmim") == [f"C{i}" for i in range(1, 9)]
    transistors = {name: model for name, model in models.items() if name.startswith("M")}
    assert sorted(transistors, key=lambda name: int(name[1:])) == [f"M{i}" for i in range(1, 12)]
    assert {name for name, model in transistors.items() if model == "sg13_lv_pmos"} == {"M2", "M8", "M9", "M11"}
    assert {name for name, model in transistors.items() if model == "sg13_lv_nmos"} == {"M1", "M6", "M7", "M10"}
    assert {name for name, model in transistors.items() if model == "sg13_hv_nmos"} == {"M3", "M4", "M5"}


def test_instances_and_nets_match_sky130(devices, sky130_devices):
    assert {name: nodes for name, (nodes, model, parameters) in devices.items()} == \
        {name: nodes for name, (nodes, model, parameters) in sky130_devices.items()}


def test_capacitors_put_x_on_the_top_plate(devices):
    for index in range(1, 9):
        nodes = devices[f"C{index}"][0]
        assert nodes == ["x", "vin" if index <= 4 else "vramp"]


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

def test_switch_oxide_follows_the_sizes():
    assert SIZES["sg13g2"]["switch_thick"] is True
    assert SIZES["sky130"]["switch_thick"] is False


def test_transistors_carry_the_layout_sizes(devices):
    sizes = SIZES["sg13g2"]
    expected = {name: sizes[role] for name, role in ROLES.items()}
    switch_length = sizes["switch"][1]
    expected["M4"], expected["M5"] = ((width, switch_length) for width in sizes["switch_dummies"])
    for name, (width, length) in expected.items():
        parameters = devices[name][2]
        assert (microns(parameters["w"]), microns(parameters["l"])) == pytest.approx((width, length)), name
        assert (parameters["ng"], parameters["m"]) == ("1", "1"), name


def test_capacitors_carry_the_unit_size(devices):
    width, length = SIZES["sg13g2"]["unit"]
    for index in range(1, 9):
        parameters = devices[f"C{index}"][2]
        assert (microns(parameters["w"]), microns(parameters["l"])) == pytest.approx((width, length))
        assert parameters["m"] == "1"


# ----------------------------------------------------------------------
# Kit set-ups
# ----------------------------------------------------------------------

def test_sg13g2_runs_with_its_own_pdk():
    rcfile, environment, lvs_netlist = xschem.kit_setup("sg13g2")
    assert rcfile == magic.pdk_root() / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert environment == {"PDK": "ihp-sg13g2"}
    assert lvs_netlist == 0


def test_unknown_kit_has_no_setup():
    with pytest.raises(magic.ToolFailed, match="nokit"):
        xschem.kit_setup("nokit")


def test_missing_kit_symbol_fails(tmp_path):
    broken = tmp_path / "comparator.sch"
    broken.write_text(SCHEMATIC.read_text().replace("sg13g2_pr/sg13_lv_nmos.sym} 680 -360",
                                                    "sg13g2_pr/sg13_lv_nmos_absent.sym} 680 -360"))
    assert "sg13_lv_nmos_absent" in broken.read_text()
    (tmp_path / "comparator.sym").write_text(SYMBOL.read_text())
    with pytest.raises(magic.ToolFailed, match="M1 in comparator.sch"):
        xschem.netlist(broken, tmp_path / "out", "sg13g2")
