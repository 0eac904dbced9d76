# ----------------------------------------------------------------------
# test_comparator.py               comparator layout against its schematic
# ----------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from mespix import xschem
from mespix.__main__ import main
from mespix.blocks import comparator
from mespix.cell import Box, Cell
from mespix.kits import get_kit
from mespix.primitives import guard_ring
from mespix.writers import sg13g2, sky130

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem/sky130/comparator.sch"


@pytest.fixture(scope="module")
def cell():
    return comparator.build("sky130")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """{instance: (device, W, L)} of the netlisted schematic."""
    netlist = xschem.netlist(SCHEMATIC, tmp_path_factory.mktemp("xschem"))
    devices = {}
    for line in netlist.read_text().splitlines():
        match = re.match(r"X(\S+) .* sky130_fd_pr__(\S+) (.*)", line)
        if match:
            values = dict(re.findall(r"(\w+)=(\S+)", match[3]))
            devices[match[1]] = (match[2], float(values["W"]), float(values["L"]))
    return devices


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def test_every_schematic_device_is_drawn_at_its_size(cell, schematic):
    kinds = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "cap_mim_m3_1": "mim"}
    assert schematic, "no devices read from the schematic"
    for name, (device, w, l) in schematic.items():
        drawn = cell.device(name)
        assert drawn.kind == kinds[device], name
        assert (drawn.params["w"], drawn.params["l"]) == pytest.approx((w, l)), name


def test_layout_adds_only_dummy_capacitors(cell, schematic):
    extra = [device for device in cell.devices if device.name not in schematic]
    assert len(extra) == 16
    assert all(device.kind == "mim" and set(device.nets.values()) == {"vss"} for device in extra)


def test_devices_carry_no_rings_of_their_own(cell):
    transistors = [device for device in cell.devices if device.kind in ("nfet", "pfet")]
    assert len(transistors) == 11
    assert all(device.params["guard"] == 0 for device in transistors)


def test_switch_dummies_are_half_size_on_both_sides(cell):
    main, dummy_x, dummy_y = (cell.device(name) for name in ("M3", "M4", "M5"))
    assert dummy_x.params["w"] == dummy_y.params["w"] == pytest.approx(max(main.params["w"] / 2, 0.42))
    assert dummy_x.x < main.x < dummy_y.x
    assert set(dummy_x.nets.values()) == {"x", "az_b", "vss"}
    assert set(dummy_y.nets.values()) == {"y", "az_b", "vss"}


# ----------------------------------------------------------------------
# Rings, ports and labels
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, tap", [("nfet", "ptap"), ("pfet", "ntap")])
def test_one_ring_encloses_every_channel_of_its_kind(cell, kind, tap):
    taps = [shape.box for shape in cell.shapes if shape.layer == tap]
    outlines = [sky130.footprint(device.kind, device.params).box.moved(device.x, device.y)
                for device in cell.devices if device.kind == kind]
    for outline in outlines:
        assert guard_ring.encloses(taps, outline)


def test_ports_are_labelled_in_order_on_metal(cell):
    assert cell.ports() == comparator.PORTS
    for label in cell.labels:
        assert label.layer.startswith("metal")


def test_ports_lie_on_the_edges_that_the_pixel_reaches(cell):
    outline = cell.outline(sky130.footprint)
    ports = [label for label in cell.labels if label.port is not None]
    assert {label.net for label in ports} == set(comparator.NORTH) | set(comparator.SOUTH)
    for label in ports:
        if label.net in comparator.NORTH:
            assert label.box.y1 == pytest.approx(outline.y1), label.net
        else:
            assert label.box.y0 == pytest.approx(outline.y0), label.net


def test_inner_net_x_is_labelled(cell):
    assert [label for label in cell.labels if label.net == "x" and label.port is None]


def test_layout_is_written(tmp_path, cell):
    paths = sky130.write(cell, tmp_path)
    text = paths["mag"].read_text()
    for index, port in enumerate(comparator.PORTS, start=1):
        assert re.search(rf"rlabel metal\d .* {port}\nport {index} ", text), port

    # LEF pins with their direction and use
    found = re.findall(r"PIN (\w+)\n\s+DIRECTION (\w+) ;\n\s+USE (\w+) ;", paths["lef"].read_text())
    pins = {port: (direction, use) for port, direction, use in found}
    assert pins == {port: (comparator.DIRECTIONS[port].upper(), comparator.USES.get(port, "signal").upper())
                    for port in comparator.PORTS}


@pytest.mark.parametrize("direction, use, port", [("sideways", None, 1), (None, "loud", 1), ("input", "signal", None)])
def test_label_kind_is_checked(direction, use, port):
    with pytest.raises(ValueError, match="label vin"):
        Cell("labels").add_label("vin", "metal2", Box(0.0, 0.0, 1.0, 1.0), port=port, direction=direction, use=use)


# ----------------------------------------------------------------------
# Drops from the array
# ----------------------------------------------------------------------

WINDOW = Box(10.0, 5.0, 11.0, 8.0)
HALF = 0.185


def _stub(x, net):
    cell = Cell("routing")
    cell.add_shape("metal2", Box(x - 0.07, 0.0, x + 0.07, 20.0), net)
    return cell


def test_drop_takes_the_window_centre_when_free():
    assert comparator._drop(Cell("routing"), get_kit("sky130"), WINDOW, 6.0, "vin", HALF) == (10.5, 6.0)


def test_drop_passes_its_own_net():
    assert comparator._drop(_stub(10.5, "vin"), get_kit("sky130"), WINDOW, 6.0, "vin", HALF) == (10.5, 6.0)


@pytest.mark.parametrize("stub, side", [(10.4, 1), (10.6, -1)])
def test_drop_steps_aside_from_another_net(stub, side):
    x, _ = comparator._drop(_stub(stub, "out"), get_kit("sky130"), WINDOW, 6.0, "vin", HALF)
    assert (x - stub) * side >= 0.07 + 0.14 + HALF - 1e-9


def test_drop_reaches_a_track_beyond_its_window():
    x, y = comparator._drop(Cell("routing"), get_kit("sky130"), WINDOW, 9.0, "vin", HALF)
    assert y == pytest.approx(WINDOW.y1 - HALF)


def test_drop_fails_without_room():
    routing = _stub(10.3, "out")
    routing.add_shape("metal2", Box(10.63, 0.0, 10.77, 20.0), "az")
    with pytest.raises(ValueError, match="no room for the vin contact"):
        comparator._drop(routing, get_kit("sky130"), WINDOW, 6.0, "vin", HALF)


def test_drop_keeps_off_its_track_for_the_metal2_area():
    x, y = comparator._drop(Cell("routing"), get_kit("sg13g2"), WINDOW, 6.0, "vin", 0.145, 0.21)
    assert (x, y) == (10.5, pytest.approx(6.21))
    with pytest.raises(comparator.NoRoom, match="0.21 um off its track"):
        comparator._drop(Cell("routing"), get_kit("sg13g2"), Box(10.0, 5.8, 11.0, 6.2), 6.0, "vin", 0.145, 0.21)


# ----------------------------------------------------------------------
# SG13G2
# ----------------------------------------------------------------------

# (name, drain, gate, source, body, model, size) of the circuit, for the layout check
CIRCUIT = [
    ("M1", "y", "x", "vss", "vss", "sg13_lv_nmos", "input_n"),
    ("M2", "y", "vbias", "vdd", "vdd", "sg13_lv_pmos", "source_p"),
    ("M3", "y", "az", "x", "vss", "sg13_hv_nmos", "switch"),
    ("M6", "out", "y", "vss", "vss", "sg13_lv_nmos", "nor_input_n"),
    ("M7", "out", "az", "vss", "vss", "sg13_lv_nmos", "nor_phase_n"),
    ("M8", "out", "vbias", "n1", "vdd", "sg13_lv_pmos", "nor_source_p"),
    ("M9", "n1", "az", "vdd", "vdd", "sg13_lv_pmos", "nor_phase_p"),
    ("M10", "out_b", "out", "vss", "vss", "sg13_lv_nmos", "output_n"),
    ("M11", "out_b", "out", "vdd", "vdd", "sg13_lv_pmos", "output_p"),
]
TRANSISTORS = ("nfet", "pfet", "nfet_thick", "pfet_thick")


@pytest.fixture(scope="module")
def sg13g2_cell():
    return comparator.build("sg13g2")


@pytest.fixture(scope="module")
def sg13g2_views(tmp_path_factory, sg13g2_cell):
    """The written GDS and a netlist of the circuit at the SG13G2 sizes."""
    folder = tmp_path_factory.mktemp("comparator_sg13g2")
    sizes = comparator.SIZES["sg13g2"]
    lines = ["* comparator at the SG13G2 sizes", f".subckt comparator {' '.join(comparator.PORTS)}"]
    w, l = sizes["unit"]
    for index in range(1, 2 * sizes["units"] + 1):
        lines.append(f"XC{index} x {'vin' if index <= sizes['units'] else 'vramp'} cap_cmim w={w}u l={l}u")
    for name, drain, gate, source, body, model, size in CIRCUIT:
        w, l = sizes[size]
        lines.append(f"X{name} {drain} {gate} {source} {body} {model} w={w}u l={l}u ng=1")
    l = sizes["switch"][1]
    for name, side, w in zip(("M4", "M5"), ("x", "y"), sizes["switch_dummies"]):
        lines.append(f"X{name} {side} az_b {side} vss sg13_hv_nmos w={w}u l={l}u ng=1")
    netlist = folder / "comparator.spice"
    netlist.write_text("\n".join(lines + [".ends", ""]))
    return sg13g2.write(sg13g2_cell, folder)["gds"], netlist


def test_sg13g2_comparator_holds_its_devices(sg13g2_cell):
    sizes = comparator.SIZES["sg13g2"]
    transistors = [device for device in sg13g2_cell.devices if device.kind in TRANSISTORS]
    assert sorted(device.name for device in transistors) == sorted(f"M{index}" for index in range(1, 12))
    assert {device.name for device in transistors if device.kind == "nfet_thick"} == {"M3", "M4", "M5"}
    assert all(device.params["guard"] == 0 for device in transistors)
    units = [device for device in sg13g2_cell.devices if device.kind == "mim"]
    active = [device for device in units if device.nets["bottom"] in ("vin", "vramp")]
    dummies = [device for device in units if device not in active]
    assert len(active) == 2 * sizes["units"] == 8
    assert len(dummies) == 16 and all(set(device.nets.values()) == {"vss"} for device in dummies)
    assert all((device.params["w"], device.params["l"]) == sizes["unit"] for device in units)


def test_sg13g2_ports_are_labelled_on_the_kits_layers(sg13g2_cell, sg13g2_views):
    kit = get_kit("sg13g2")
    assert sg13g2_cell.ports() == comparator.PORTS
    layers = {label.net: label.layer for label in sg13g2_cell.labels if label.port is not None}
    assert layers["vss"] == kit.mim_plates[0]
    assert all(layer in kit.layers.texts for layer in layers.values())

    # each port's text on the label datatype of its layer
    layout = db.Layout()
    layout.read(str(sg13g2_views[0]))
    top = layout.cell("comparator")
    for net, layer in layers.items():
        texts = top.shapes(layout.layer(*kit.layers.texts[layer][0])).each()
        assert net in {shape.text_string for shape in texts if shape.is_text()}, net


def test_sg13g2_switch_draws_its_own_sizes(sg13g2_cell):
    sizes = comparator.SIZES["sg13g2"]
    main, dummy_x, dummy_y = (sg13g2_cell.device(name) for name in ("M3", "M4", "M5"))
    assert (main.params["w"], main.params["l"]) == sizes["switch"]
    assert (dummy_x.params["w"], dummy_y.params["w"]) == sizes["switch_dummies"]
    assert dummy_x.params["l"] == dummy_y.params["l"] == sizes["switch"][1]
    assert dummy_x.x < main.x < dummy_y.x
    assert sg13g2_cell.device("M8").params["w"] == sizes["nor_source_p"][0] != sizes["source_p"][0]


@pytest.mark.parametrize("changes", [
    {"input_n": (1.0, 1.0), "source_p": (0.3, 2.0), "nor_input_n": (1.0, 1.0), "switch": (0.6, 0.13),
     "switch_dummies": (0.3, 0.3), "switch_thick": False},
    {"input_n": (2.0, 0.5), "source_p": (1.0, 2.0), "switch": (1.2, 0.5), "nor_phase_p": (2.4, 0.13)},
    {"switch": (0.3, 0.45), "switch_dummies": (0.3, 0.6), "nor_source_p": (0.5, 1.0), "unit": (4.5, 4.5)},
])
def test_sg13g2_comparator_builds_for_other_sizes(monkeypatch, changes):
    monkeypatch.setitem(comparator.SIZES, "sg13g2", comparator.SIZES["sg13g2"] | changes)
    cell = comparator.build("sg13g2")
    assert len([device for device in cell.devices if device.kind in TRANSISTORS]) == 11
    assert cell.ports() == comparator.PORTS


def test_kits_hold_the_same_size_names():
    assert set(comparator.SIZES["sky130"]) == set(comparator.SIZES["sg13g2"])


def test_sg13g2_rings_pass_the_layout_check(sg13g2_views, capsys):
    gds, netlist = sg13g2_views
    assert main(["rings", str(gds), str(netlist), "--kit", "sg13g2"]) == 0
    out = capsys.readouterr().out
    assert "around 7 of 7 NMOS channels" in out and "around 4 of 4 PMOS channels" in out
    assert "16 dummy MiMs on vss, each through metal alone" in out
