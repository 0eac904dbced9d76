# ----------------------------------------------------------------------
# test_pixel_pwm.py                PWM pixel schematic and layout
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mespix import magic, xschem
from mespix.blocks import pixel_pwm
from mespix.cell import Box
from mespix.kits import get_kit
from mespix.primitives import switch
from mespix.writers import sky130

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem/sky130/pixel_pwm.sch"
PORTS = "pd vrst rst rst_b az az_b vramp vbias vfunc out sel sel_b col vdd vss".split()

# prefix -> (a, b, phase, complement, NMOS width, PMOS width)
SWITCHES = {
    "MRST": ("vrst", "pd", "rst", "rst_b", 0.84, 0.84),
    "MSW":  ("vfunc", "hold", "out", "out_b", 0.84, 1.68),
    "MSEL": ("hold", "col", "sel", "sel_b", 0.84, 1.26),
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
    assert found["x1"][1] == ["pd", "vramp", "az", "az_b", "out", "out_b", "vbias", "vdd", "vss"]
    comparator_ports, _ = subcircuit(netlist, "comparator")
    assert comparator_ports == "vin vramp az az_b out out_b vbias vdd vss".split()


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
    assert (float(values["area"]), float(values["perim"])) == (81.0, 36.0)
    model, nets, values = found["XC1"]
    assert (model, nets) == ("sky130_fd_pr__cap_mim_m3_1", ["hold", "vss"])
    assert (float(values["W"]), float(values["L"])) == (10.32, 10.32)


@pytest.mark.parametrize("prefix", sorted(SWITCHES))
def test_switches_match_the_switch_primitive(netlist, prefix):
    a, b, phase, complement, w_n, w_p = SWITCHES[prefix]
    (_, l_n), (_, l_p) = pixel_pwm.SIZES["sky130"]["switches"][prefix]
    layout = switch.placement("tgate", w_n, l_n, w_p, prefix=prefix, l_p=l_p)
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


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell():
    return pixel_pwm.build("sky130")


def _common(a, b) -> Box:
    return Box(max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))


def _overlap(a, b) -> float:
    return max(0.0, min(a.x1, b.x1) - max(a.x0, b.x0)) * max(0.0, min(a.y1, b.y1) - max(a.y0, b.y0))


def test_every_schematic_device_is_drawn_at_its_size(cell, netlist):
    kinds = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet",
             "sky130_fd_pr__cap_mim_m3_1": "mim"}
    expected = {}
    for scope, prefix in (("pixel_pwm", ""), ("comparator", "x1_")):
        for name, (model, _, values) in elements(subcircuit(netlist, scope)[1]).items():
            if model in kinds:
                expected[prefix + name[1:]] = (kinds[model], float(values["W"]), float(values["L"]))
    assert len(expected) == 38                      # 18 switches and C_SH, the comparator's 11 MOS and 8 MiM
    for name, (kind, w, l) in expected.items():
        drawn = cell.device(name)
        assert drawn.kind == kind, name
        assert (drawn.params["w"], drawn.params["l"]) == pytest.approx((w, l)), name


def test_photodiode_area_and_perimeter_as_the_schematic(cell):
    diodes = [shape.box for shape in cell.shapes if shape.layer == "ndiode"]
    assert len(diodes) == 1
    assert (diodes[0].width * diodes[0].height, 2 * (diodes[0].width + diodes[0].height)) == pytest.approx((81.0, 36.0))


def test_pixel_within_forty_um(cell):
    outline = cell.outline(sky130.footprint)
    assert (outline.x0, outline.y0) == (0.0, 0.0)
    assert outline.width <= 40.0 and outline.height <= 40.0


def test_no_metal_over_the_photodiode_but_its_contact(cell):
    diode = next(shape.box for shape in cell.shapes if shape.layer == "ndiode")
    contact = next(c.box for c in cell.contacts if c.lower == "ndiode")
    corner = contact.grown(0.3)
    metals = [(shape.layer, shape.box, shape.net) for shape in cell.shapes
              if shape.layer in ("li", "metal1", "metal2", "metal3", "metal4", "metal5")]
    metals += [("contact", c.box, c.net) for c in cell.contacts if c.lower != "ndiode"]
    over = [(layer, _common(box, diode), net) for layer, box, net in metals if _overlap(box, diode) > 0]
    assert over, "the contact's landing should lie over the diode"
    assert all(net == "pd" and corner.contains(box) for _, box, net in over), over
    assert not any(_overlap(sky130.footprint(device.kind, device.params).box.moved(device.x, device.y), diode)
                   for device in cell.devices)


def test_hold_capacitor_covers_every_switch(cell):
    capacitor = cell.device("C1")
    plate = sky130.footprint("mim", capacitor.params).box.moved(capacitor.x, capacitor.y)
    switches = [device for device in cell.devices if device.name.startswith(tuple(SWITCHES))]
    assert len(switches) == 18
    for device in switches:
        outline = sky130.footprint(device.kind, device.params).box.moved(device.x, device.y)
        assert plate.contains(outline), device.name


def test_ports_labelled_in_the_top_cell(cell):
    assert cell.ports() == PORTS
    names = {label.net for label in cell.labels}
    assert {"hold", "x"} <= names
    width = cell.outline(sky130.footprint).x1
    for label in cell.labels:
        if label.net in pixel_pwm.SOUTH_BAND + pixel_pwm.NORTH_BAND and label.port is not None:
            assert label.box.x0 == 0.0, label.net
    col = next(label for label in cell.labels if label.net == "col")
    assert col.box.y0 == 0.0 and col.box.x1 <= width


def test_row_lines_cross_the_whole_width(cell):
    width = cell.outline(sky130.footprint).x1
    for net in set(pixel_pwm.SOUTH_BAND + pixel_pwm.NORTH_BAND):
        tracks = [shape.box for shape in cell.shapes if shape.layer == "metal1" and shape.net == net
                  and shape.box.x0 == 0.0 and shape.box.x1 == width]
        assert tracks, net


def test_col_kept_away_from_the_decision(cell):
    assert "col" not in pixel_pwm.JOGS
    switches = [sky130.footprint(device.kind, device.params).box.moved(device.x, device.y)
                for device in cell.devices if device.name.startswith(tuple(SWITCHES))]
    east = max(box.x1 for box in switches)

    # col and the jogs of out and out_b where they run east of the switches
    col = [shape.box for shape in cell.shapes if shape.layer == "metal1" and shape.net == "col" and shape.box.x1 > east]
    out = [shape.box for shape in cell.shapes
           if shape.layer == "metal1" and shape.net in ("out", "out_b") and shape.box.x1 > east]
    assert col and len(out) >= 2
    assert min(box.y0 for box in col) > max(box.y1 for box in switches)
    assert max(box.y1 for box in out) < min(box.y0 for box in switches)


@pytest.mark.parametrize("prefix", sorted(SWITCHES))
def test_a_and_b_each_lie_between_the_gate_columns(prefix):
    gates = pixel_pwm._gates(get_kit("sky130"), pixel_pwm.SIZES["sky130"], 10.0, 20.0, 25.0)
    gate = next(gate for gate in gates if gate.prefix == prefix)
    a, b, gate_n, gate_p = gate.nets
    west, east = gate.columns[gate_n]
    assert west < gate.columns[a][0] < gate.columns[gate_p][0] < gate.columns[b][0] < east


def test_pmos_halves_on_hold_are_long():
    switches = pixel_pwm.SIZES["sky130"]["switches"]
    assert [switches[prefix][1][1] for prefix in ("MSW", "MSEL")] == [0.18, 0.25]


def test_column_bench_copies_the_select_gate():
    deck = (Path(__file__).parent.parent / "benches" / "column.sp").read_text()
    (w_n, l_n), (w_p, l_p) = pixel_pwm.SIZES["sky130"]["switches"]["MSEL"]
    devices = elements([line for line in deck.splitlines() if line.startswith("xbare") and "_01v8" in line])
    sizes = {name: (float(values["W"]), float(values["L"])) for name, (_, _, values) in devices.items()}
    assert sizes == {"xbarenm": (w_n, l_n), "xbarepm": (w_p, l_p), "xbarernm": (w_n, l_n), "xbarerpm": (w_p, l_p)}
    hand = dict(re.findall(r"(w_sel_[np]|l_sel_[np])=([\d.]+)u", deck))
    assert {name: float(value) for name, value in hand.items()} == {"w_sel_n": w_n, "l_sel_n": l_n,
                                                                     "w_sel_p": w_p, "l_sel_p": l_p}


@pytest.mark.parametrize("prefix", sorted(SWITCHES))
def test_gate_columns_clear_both_halves(prefix):
    gates = pixel_pwm._gates(get_kit("sky130"), pixel_pwm.SIZES["sky130"], 10.0, 20.0, 25.0)
    gate = next(gate for gate in gates if gate.prefix == prefix)
    west, east = gate.columns[gate.nets[2]]
    metal2 = [shape.box for half in (gate.nmos, gate.pmos) for shapes in half.terminals.values()
              for shape in shapes if shape.layer == "metal2"]
    assert west <= min(box.x0 for box in metal2) - pixel_pwm.STRAP_REACH + 1e-6
    assert east >= max(box.x1 for box in metal2)


def test_photodiode_must_reach_over_the_comparator_input(monkeypatch):
    # the diode starts at 0.98 um and vin lies at 8.655 um
    sizes = {**pixel_pwm.SIZES["sky130"], "photodiode": 7.6}
    monkeypatch.setitem(pixel_pwm.SIZES, "sky130", sizes)
    with pytest.raises(ValueError, match="vin lies outside"):
        pixel_pwm.build("sky130")
    sizes["photodiode"] = 7.7
    assert pixel_pwm.build("sky130").outline(sky130.footprint).width > 0


def test_switch_column_near_a_riser_fails(monkeypatch):
    monkeypatch.setattr(pixel_pwm, "RISER_CLEARANCE", 40.0)
    with pytest.raises(ValueError, match="riser"):
        pixel_pwm.build("sky130")
