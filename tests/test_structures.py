# ----------------------------------------------------------------------
# test_structures.py               primitive test structures and their benches
# ----------------------------------------------------------------------

import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

import klayout.db as db

from mespix import __main__ as command
from mespix import blocks, magic
from mespix.blocks import structures
from mespix.kits import UnknownKit, get_kit
from mespix.primitives import guard_ring
from mespix.writers import sg13g2, sky130

ROOT = Path(__file__).resolve().parents[1]
KINDS = {"nfet_01v8": "nfet", "cap_mim_m3_1": "mim"}
SG13G2_KINDS = {"sg13_lv_nmos": "nfet", "cap_cmim": "mim", "dantenna": "photodiode"}

# SKY130 offers no photodiode device
SKY130_STRUCTURES = sorted(name for name in structures.STRUCTURES if name != "photodiode")


@pytest.fixture(scope="module", params=SKY130_STRUCTURES)
def structure(request):
    return request.param, structures.STRUCTURES[request.param]("sky130")


def _schematic(name):
    """(ports, Counter of (kind, W, L)) of the structure's netlist."""
    text = (ROOT / f"spice/sky130/{name}.spice").read_text()
    ports = re.search(rf"^\.subckt {name} (.*)$", text, re.M)[1].split()
    devices = Counter()
    for line in text.splitlines():
        match = re.match(r"X\S+ .* sky130_fd_pr__(\S+) (.*)", line)
        if match:
            values = dict(re.findall(r"(\w+)=(\S+)", match[2]))
            devices[KINDS[match[1]], float(values["W"]), float(values["L"])] += 1
    return ports, devices


def _bench(path):
    return {key: float(value) for key, value in re.findall(r"\b(\w+)=([\d.]+)\b", (ROOT / path).read_text())}


def test_devices_match_the_schematic(structure):
    name, cell = structure
    _, expected = _schematic(name)
    drawn = Counter((device.kind, float(device.params["w"]), float(device.params["l"])) for device in cell.devices)
    assert drawn == expected


def test_ports_are_labelled_in_the_schematic_order_on_metal(structure):
    name, cell = structure
    ports, _ = _schematic(name)
    assert cell.ports() == ports
    assert all(label.layer.startswith("metal") for label in cell.labels)


def test_one_substrate_ring_on_vss_encloses_every_transistor(structure):
    name, cell = structure
    taps = [shape for shape in cell.shapes if shape.layer == "ptap"]
    transistors = [device for device in cell.devices if device.kind == "nfet"]
    if name == "capacitor_array":
        assert not taps and not transistors and {device.kind for device in cell.devices} == {"mim"}
        return
    assert len(taps) == 4 and {shape.net for shape in taps} == {"vss"}
    for device in transistors:
        assert guard_ring.encloses([shape.box for shape in taps],
                                   sky130.footprint("nfet", device.params).box.moved(device.x, device.y))
        assert device.params["guard"] == 0


@pytest.mark.parametrize("name, ports", [("pair_interdigitated", structures.PAIR_PORTS),
                                         ("pair_centroid", structures.PAIR_PORTS),
                                         ("mirror_1to4", structures.MIRROR_PORTS)])
def test_ports_reach_their_edges(name, ports):
    cell = structures.STRUCTURES[name]("sky130")
    outline = cell.outline(sky130.footprint)
    for label in cell.labels:
        edge = ports[label.net][1]
        assert (label.box.y1 == pytest.approx(outline.y1)) if edge == "north" else (label.box.y0 == pytest.approx(outline.y0))


def _sg13g2_schematic(name):
    """(ports, Counter of (kind, W, L, fingers)) of the structure's SG13G2 netlist."""
    text = (ROOT / f"spice/sg13g2/{name}.spice").read_text()
    ports = re.search(rf"^\.subckt {name} (.*)$", text, re.M)[1].split()
    devices = Counter()
    for line in text.splitlines():
        match = re.match(rf"X\S+ .* ({'|'.join(SG13G2_KINDS)}) (.*)", line)
        if match:
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", match[2]))
            devices[SG13G2_KINDS[match[1]], float(values["w"]), float(values["l"]), int(values.get("ng", 1))] += 1
    return ports, devices


def test_benches_use_the_drawn_sizes():
    pair = _bench("benches/pair_offset.sp")
    w, l = structures.SIZES["sky130"]["pair"]
    assert (pair["w"], pair["l"], pair["fingers"]) == (w, l, structures.SIZES["sky130"]["pair_fingers"])
    mirror = _bench("benches/mirror_ratio.sp")
    w, l = structures.SIZES["sky130"]["mirror"]
    fingers = structures.SIZES["sky130"]["mirror_fingers"]
    assert (mirror["w"], mirror["l"]) == (w, l)
    assert (mirror["reference_fingers"], mirror["output_fingers"]) == (fingers, fingers * structures.SIZES["sky130"]["mirror_ratio"])
    photodiode = _bench("benches/photodiode.sp")
    assert (photodiode["w"], photodiode["l"]) == structures.SIZES["sg13g2"]["photodiode"]


def test_pelgrom_constant_is_the_kits():
    models = magic.pdk_root() / "sky130A/libs.tech/combined/continuous/models_global.spice"
    kit = float(re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8 = ([\d.e-]+)", models.read_text())[1])
    for bench in ("benches/pair_offset.sp", "benches/mirror_ratio.sp"):
        assert _bench(bench)["a_vt"] == pytest.approx(kit * 1000)


def test_corners_are_the_comparators():
    def corners(path):
        return [tuple(sorted(corner.items())) for corner in tomllib.loads((ROOT / path).read_text())["corner"]]

    assert corners("signoff/primitives_sky130.toml") == corners("signoff/comparator_sky130.limits.toml")


def test_unknown_block_fails(capsys):
    with pytest.raises(blocks.UnknownBlock, match="no block or test structure nokit_pair"):
        blocks.builder("nokit_pair")
    with pytest.raises(blocks.UnknownBlock, match="draws no block"):
        blocks.builder("structures")
    assert command.main(["layout", "nokit_pair", "--kit", "sky130", "--out", "build/none"]) == 1
    assert "no block or test structure nokit_pair" in capsys.readouterr().err


def test_a_failing_import_inside_a_block_is_not_hidden(monkeypatch):
    def broken(name):
        raise ModuleNotFoundError("No module named 'scipy'", name="scipy")

    monkeypatch.setattr(blocks.importlib, "import_module", broken)
    with pytest.raises(ModuleNotFoundError, match="scipy"):
        blocks.builder("comparator")


def test_structure_on_an_unknown_kit_fails():
    with pytest.raises(UnknownKit, match="nokit"):
        structures.pair_centroid("nokit")


def test_pair_is_written_with_its_ports(tmp_path):
    paths = sky130.write(structures.pair_centroid("sky130"), tmp_path)
    text = paths["mag"].read_text()
    for index, port in enumerate(structures.PAIR_PORTS, start=1):
        assert re.search(rf"rlabel metal2 .* {port}\nport {index} ", text), port


# ----------------------------------------------------------------------
# SG13G2
# ----------------------------------------------------------------------

@pytest.fixture(scope="module", params=sorted(structures.STRUCTURES))
def sg13g2_structure(request):
    return request.param, structures.STRUCTURES[request.param]("sg13g2")


def test_sg13g2_devices_and_ports_match_the_schematic(sg13g2_structure):
    name, cell = sg13g2_structure
    ports, expected = _sg13g2_schematic(name)
    drawn = Counter((device.kind, device.params["w"], device.params["l"], device.params.get("nf", 1))
                    for device in cell.devices)
    assert drawn == expected
    assert cell.ports() == ports


def test_sg13g2_rings_enclose_every_transistor_and_diode(sg13g2_structure):
    name, cell = sg13g2_structure
    taps = [shape.box for shape in cell.shapes if shape.layer == "ptap" and shape.net == "vss"]
    for device in cell.devices:
        if device.kind != "mim":
            assert guard_ring.encloses(taps, sg13g2.footprint(device.kind, device.params).box.moved(device.x, device.y))


@pytest.mark.parametrize("name", sorted(structures.STRUCTURES))
def test_sg13g2_structure_is_written(name, tmp_path):
    assert command.main(["layout", name, "--kit", "sg13g2", "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / f"{name}.gds"))
    top = layout.top_cell()
    texts = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
             if shape.is_text()}
    assert top.name == name
    assert texts == set(_sg13g2_schematic(name)[0])


def test_photodiode_ports():
    kit = get_kit("sg13g2")
    cell = structures.photodiode("sg13g2")
    device = cell.device("D1")
    strip = sg13g2.footprint("photodiode", device.params).pin("n").box.moved(device.x, device.y)
    labels = {label.net: label for label in cell.labels}
    assert cell.ports() == structures.PHOTODIODE_PORTS
    assert (labels["pd"].layer, labels["pd"].box) == ("metal1", strip)

    # vss on the ring's metal1, pd out to the south edge on metal2
    band = [shape.box for shape in cell.shapes if shape.layer == "metal1" and shape.net == "vss"]
    assert labels["vss"].layer == "metal1" and any(box.contains(labels["vss"].box) for box in band)
    outline = cell.outline(sg13g2.footprint)
    exits = [shape.box for shape in cell.shapes if shape.layer == "metal2" and shape.net == "pd"]
    assert [box.y0 for box in exits] == [outline.y0]
    via = kit.via("metal1", "metal2")
    pieces = exits + [contact.box.grown(via.upper_margin) for contact in cell.contacts if contact.net == "pd"]
    metal = db.Region([db.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(0.001) for box in pieces]).merged()
    assert metal.count() == 1 and metal.area() * 1e-6 >= kit.wire("metal2").area


def test_photodiode_on_sky130_fails_clearly(capsys):
    with pytest.raises(structures.StructureError, match="no photodiode structure on sky130: .* no device kind photodiode"):
        structures.photodiode("sky130")
    with pytest.raises(UnknownKit, match="nokit"):
        structures.photodiode("nokit")
    assert command.main(["layout", "photodiode", "--kit", "sky130", "--out", "build/none"]) == 1
    assert "no photodiode structure on sky130" in capsys.readouterr().err


def test_switch_and_array_take_the_structure_sizes():
    sizes = structures.SIZES["sg13g2"]
    cell = structures.switch_az("sg13g2")
    assert cell.device("M3").params["w"] == sizes["switch"][0]
    assert {device.params["w"] for device in cell.devices} == {sizes["switch"][0], sizes["switch"][0] / 2}
    cell = structures.capacitor_array_structure("sg13g2")
    assert {(device.params["w"], device.params["l"]) for device in cell.devices} == {sizes["unit"]}
