# ----------------------------------------------------------------------
# test_bias_generator.py           benches with and without vbias driven
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from mespix import calibration, xschem
from mespix.blocks import comparator, pixel_pwm
from mespix.calibration import CalibrationError
from mespix.kits import KITS

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests/cases/benches"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
GENERATOR = re.compile(r"(?m)^[xi]bias\w*\s.*\n")
SHARED = ["delay.sp", "model.sp", "offset.sp", "offset_charge.sp"]
KIT_FILES = {kit: BENCHES / kit / "kit.sp" for kit in ("sky130", "sg13g2")}
KIT_LEVELS = {"vdd", "vref", "vreset", "vmin", "vline", "vfunc", "vlow", "units", "unit", "mim_area",
              "mim_grow", "mim_edge", "c_y_devices", "c_y_wiring", "c_out_devices", "c_out_wiring",
              "bias_trip", "model_bias_ratio", "model_delay", "model_c_vin", "ibias"}


def instances(text: str, cell: str) -> list[list[str]]:
    """The words of each instance line of cell, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.splitlines() if line.split()[-1:] == [cell] and line[0] in "xX"]


def ports(cell: str) -> list[str]:
    schematic = (ROOT / f"xschem/sky130/{cell}.sym").read_text()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=", schematic)
    if not pins:
        raise AssertionError(f"no pins read from the symbol of {cell}")
    return pins


# ----------------------------------------------------------------------
# Every bench drives each vbias from a generator of its own
# ----------------------------------------------------------------------

def generator_supply(text: str, gate: str) -> str | None:
    """The supply node of the kit PMOS or bias_generator that holds gate with a sink of {ibias}, or None."""
    if not re.search(rf"(?m)^i\w+\s+{gate}\s+\S+\s+\{{ibias\}}$", text):
        return None
    device = re.search(rf"(?m)^x\w+\s+{gate}\s+{gate}\s+(\S+)\s+\1\s+sky130_fd_pr__pfet_01v8 w=0.42 l=1$", text)
    subcircuit = re.search(rf"(?m)^x\w+\s+{gate}\s+(\S+)\s+bias_generator$", text)
    match = device or subcircuit
    return match[1] if match else None


def undriven(text: str) -> list[str]:
    """Each problem with the vbias nodes of a bench's comparators and pixels; empty when all are driven."""
    found = {}
    for cell in ("comparator", "pixel_pwm"):
        order = ports(cell)
        for words in instances(text, cell):
            if len(words) != len(order) + 2:
                return [f"{words[0]} has {len(words) - 2} ports, not {len(order)}"]
            found.setdefault(words[1 + order.index("vbias")], []).append(words[1 + order.index("vdd")])
    if not found:
        return ["the bench drives no comparator or pixel"]
    problems = [f"{node} is shared" for node in sorted(found) if len(found[node]) > 1]
    for node in sorted(found):
        # a step source in series from the generator's node counts as the generator's
        step = re.search(rf"(?m)^v\w+\s+{node}\s+(\S+)\s", text)
        supplies = [generator_supply(text, gate) for gate in [node] + ([step[1]] if step else [])]
        supply = next((name for name in supplies if name), None)
        if supply is None:
            problems.append(f"{node} has no diode-connected PMOS and sink")
        elif supply in found[node] or not re.search(rf"(?m)^v\w+\s+{supply}\s+\S+\s", text):
            problems.append(f"{node} has no supply source of its own")
    return problems


# benches of the primitives drive neither block
DRIVEN = sorted(path.name for path in BENCHES.glob("*.sp")
                if re.search(r"(?m) (comparator|pixel_pwm)$", path.read_text()))


def test_the_blocks_benches_are_found():
    assert len(DRIVEN) == 12 and "delay.sp" in DRIVEN and "supply.sp" in DRIVEN


@pytest.mark.parametrize("bench", DRIVEN)
def test_each_comparator_and_pixel_has_its_own_generator(bench):
    assert undriven((BENCHES / bench).read_text()) == []


@pytest.mark.parametrize("case, problem", [
    ("no_generator.sp", "vbias has no diode-connected PMOS and sink"),
    ("shared.sp", "vbias is shared"),
    ("missing_port.sp", "xdut has 8 ports, not 9"),
    ("no_comparator.sp", "the bench drives no comparator or pixel"),
    ("block_supply.sp", "vbias has no supply source of its own"),
])
def test_a_bench_with_vbias_undriven_fails(case, problem):
    assert problem in undriven((CASES / case).read_text())


def test_a_bench_with_the_subcircuit_generator_passes():
    text = (CASES / "no_generator.sp").read_text().replace(
        ".end", "vvdd_bias vdd_bias 0 1.8\nxbias vbias vdd_bias bias_generator\nibias vbias 0 {ibias}\n.end")
    assert undriven(text) == []


def test_symbols_read_in_their_pin_order():
    assert ports("comparator") == ["vin", "vramp", "az", "az_b", "out", "out_b", "vbias", "vdd", "vss"]
    assert ports("pixel_pwm")[7] == "vbias"


# ----------------------------------------------------------------------
# The comparator's benches take their devices from each kit's file
# ----------------------------------------------------------------------

def subcircuits(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """The ports and the words of each device line of every subcircuit in a SPICE file."""
    found = {}
    for name, nodes, body in re.findall(r"(?ms)^\.subckt\s+(\w+)\s+([^\n]*)\n(.*?)^\.ends", text):
        lines = [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]
        found[name] = (nodes.split(), lines)
    return found


def size(words: list[str]) -> tuple[float, float]:
    """W and L of a device line in um, with or without the unit in the value."""
    values = dict(word.split("=") for word in words[6:])
    return float(values["w"].removesuffix("u")), float(values["l"].removesuffix("u"))


@pytest.mark.parametrize("bench", SHARED)
def test_shared_benches_name_no_kit_device(bench):
    text = (BENCHES / bench).read_text()
    assert [name for kit in KITS.values() for name in kit.devices.values() if name in text] == []


@pytest.mark.parametrize("kit", sorted(KIT_FILES))
def test_kit_generator_is_the_source_device_diode_connected(kit):
    nodes, lines = subcircuits(KIT_FILES[kit].read_text())["bias_generator"]
    assert nodes == ["vbias", "vdd"]
    assert [words[1:6] for words in lines] == [["vbias", "vbias", "vdd", "vdd", KITS[kit].device("pfet")]]
    assert size(lines[0]) == comparator.SIZES[kit]["source_p"]


@pytest.mark.parametrize("kit", sorted(KIT_FILES))
def test_kit_replica_is_the_input_device_diode_connected(kit):
    nodes, lines = subcircuits(KIT_FILES[kit].read_text())["input_replica"]
    assert nodes == ["d", "vss"]
    assert [words[1:6] for words in lines] == [["d", "d", "vss", "vss", KITS[kit].device("nfet")]]
    assert size(lines[0]) == comparator.SIZES[kit]["input_n"]


@pytest.mark.parametrize("kit", sorted(KIT_FILES))
def test_kit_switch_load_has_half_size_dummies(kit):
    nodes, lines = subcircuits(KIT_FILES[kit].read_text())["switch_load"]
    assert nodes == ["vfunc", "out", "out_b", "vdd", "vss"]
    nmos, pmos = KITS[kit].device("nfet"), KITS[kit].device("pfet")
    gates = {(words[5], words[2]): [] for words in lines}
    for words in lines:
        assert words[1] == words[3] == "vfunc"
        assert words[4] == {nmos: "vss", pmos: "vdd"}[words[5]]
        gates[words[5], words[2]].append(size(words))
    assert sorted(map(len, gates.values())) == [1, 1, 2, 2]
    for device, main, dummy in ((nmos, "out", "out_b"), (pmos, "out_b", "out")):
        [(width, length)] = gates[device, main]
        kind = "nfet" if device == nmos else "pfet"
        half = max(width / 2, KITS[kit].rules[f"min_width_{kind}"])
        assert gates[device, dummy] == [(pytest.approx(half), length)] * 2


@pytest.mark.parametrize("kit", sorted(pixel_pwm.SIZES))
def test_kit_switch_load_is_the_pixels_sample_switch(kit):
    _, lines = subcircuits(KIT_FILES[kit].read_text())["switch_load"]
    mains = {words[5]: size(words) for words in lines if (words[2], words[5]) in
             (("out", KITS[kit].device("nfet")), ("out_b", KITS[kit].device("pfet")))}
    nmos, pmos = pixel_pwm.SIZES[kit]["switches"]["MSW"]
    assert mains == {KITS[kit].device("nfet"): nmos, KITS[kit].device("pfet"): pmos}


# ----------------------------------------------------------------------
# The comparator's benches take every level from the kit's file
# ----------------------------------------------------------------------

def definitions(text: str) -> dict[str, str]:
    """Each name that the .param and .func lines of a SPICE file define, with its value as written."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split(None, 1)
        if len(words) < 2:
            continue
        if words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", words[1]):
                found[name] = value
        elif words[0].lower() == ".func":
            name, value = re.match(r"(\w+)\s*\([^)]*\)\s*(.*)", words[1]).groups()
            found[name] = value
    return found


@pytest.mark.parametrize("kit", sorted(KIT_FILES))
def test_kit_file_defines_every_level(kit):
    assert KIT_LEVELS - set(definitions(KIT_FILES[kit].read_text())) == set()


def test_kit_files_define_the_same_names():
    sky130, sg13g2 = (set(definitions(KIT_FILES[kit].read_text())) for kit in ("sky130", "sg13g2"))
    assert sky130 ^ sg13g2 == set()


@pytest.mark.parametrize("bench", SHARED)
def test_shared_bench_defines_no_kit_level(bench):
    kit_names = set().union(*(definitions(path.read_text()) for path in KIT_FILES.values()))
    assert sorted(kit_names & set(definitions((BENCHES / bench).read_text()))) == []


@pytest.fixture(scope="module")
def sky130_schematic(tmp_path_factory):
    """Lines of a deck that load the kit's library at tt and the schematic comparator."""
    folder = tmp_path_factory.mktemp("netlist")
    netlist = xschem.netlist(ROOT / "xschem/sky130/comparator.sch", folder, "sky130")
    library = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"no kit library at {library}"
    return f".lib {library} tt\n.include {netlist}\n"


@pytest.mark.parametrize("bench", SHARED)
def test_shared_bench_without_the_kit_levels_fails(bench, sky130_schematic, tmp_path):
    devices = re.sub(r"(?m)^\.(param|func)\s.*\n", "", KIT_FILES["sky130"].read_text())
    (tmp_path / "devices.sp").write_text(devices)
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    with pytest.raises(CalibrationError):
        calibration.run(f"{title}\n{sky130_schematic}.include devices.sp\n{body}", tmp_path, "levelless")
    assert re.search(r"(?i)undefined parameter", (tmp_path / "levelless.log").read_text())


@pytest.mark.parametrize("kit", sorted(KIT_FILES))
def test_kit_file_counts_the_drawn_units(kit):
    values = definitions(KIT_FILES[kit].read_text())
    assert int(values["units"]) == comparator.SIZES[kit]["units"]
    assert float(values["unit"]) == comparator.SIZES[kit]["unit"][0]


# ----------------------------------------------------------------------
# A floating vbias fails the delay bench's simulation
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def delay_deck(sky130_schematic):
    """The delay bench on the schematic comparator at tt, before and after its generators are stripped."""
    title, body = (BENCHES / "delay.sp").read_text().split("\n", 1)
    deck = f"{title}\n{sky130_schematic}.include {KIT_FILES['sky130']}\n{body}"
    stripped, count = GENERATOR.subn("", deck)
    assert count == 4, f"{count} generator lines stripped, not 4"
    return deck, stripped


def test_driven_vbias_gives_the_delay(delay_deck, tmp_path):
    found = calibration.measures(calibration.run(delay_deck[0], tmp_path, "driven"), ["delay_ns", "idd_az_ua"])
    assert 1.0 < found["delay_ns"] < 30.0
    assert found["idd_az_ua"] == pytest.approx(3.0, rel=0.05)


def test_floating_vbias_fails_the_simulation(delay_deck, tmp_path):
    with pytest.raises(CalibrationError):
        calibration.measures(calibration.run(delay_deck[1], tmp_path, "floating"), ["delay_ns"])
