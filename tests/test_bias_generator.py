# ----------------------------------------------------------------------
# test_bias_generator.py           benches with and without vbias driven
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from mespix import calibration, xschem
from mespix.calibration import CalibrationError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests/cases/benches"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
GENERATOR = re.compile(r"(?m)^[xi]bias\w*\s.*\n")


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

def undriven(text: str) -> list[str]:
    """Each problem with the vbias nodes of a bench's comparators and pixels; empty when all are driven."""
    found = []
    for cell in ("comparator", "pixel_pwm"):
        order = ports(cell)
        for words in instances(text, cell):
            if len(words) != len(order) + 2:
                return [f"{words[0]} has {len(words) - 2} ports, not {len(order)}"]
            found.append(words[1 + order.index("vbias")])
    if not found:
        return ["the bench drives no comparator or pixel"]
    problems = [f"{node} is shared" for node in sorted(set(found)) if found.count(node) > 1]
    for node in sorted(set(found)):
        # a step source in series from the generator's node counts as the generator's
        step = re.search(rf"(?m)^v\w+\s+{node}\s+(\S+)\s", text)
        nodes = [node] + ([step[1]] if step else [])
        if not any(re.search(rf"(?m)^x\w+\s+{gate}\s+{gate}\s+(\S+)\s+\1\s+sky130_fd_pr__pfet_01v8 w=0.42 l=1$",
                             text) and re.search(rf"(?m)^i\w+\s+{gate}\s+\S+\s+\{{ibias\}}$", text)
                   for gate in nodes):
            problems.append(f"{node} has no diode-connected PMOS and sink")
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
])
def test_a_bench_with_vbias_undriven_fails(case, problem):
    assert problem in undriven((CASES / case).read_text())


def test_symbols_read_in_their_pin_order():
    assert ports("comparator") == ["vin", "vramp", "az", "az_b", "out", "out_b", "vbias", "vdd", "vss"]
    assert ports("pixel_pwm")[7] == "vbias"


# ----------------------------------------------------------------------
# A floating vbias fails the delay bench's simulation
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def delay_deck(tmp_path_factory):
    """The delay bench on the schematic comparator at tt, before and after its generators are stripped."""
    folder = tmp_path_factory.mktemp("netlist")
    netlist = xschem.netlist(ROOT / "xschem/sky130/comparator.sch", folder, "sky130")
    library = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"no kit library at {library}"
    title, body = (BENCHES / "delay.sp").read_text().split("\n", 1)
    deck = f"{title}\n.lib {library} tt\n.include {netlist}\n{body}"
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
