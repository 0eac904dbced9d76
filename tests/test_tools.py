# ----------------------------------------------------------------------
# test_tools.py                    kits and tool runs that must fail
# ----------------------------------------------------------------------

import re

import pytest

from mespix import magic, xschem
from mespix.cell import Box, Cell
from mespix.kits import UnknownKit, get_kit
from mespix.writers import for_kit


# ----------------------------------------------------------------------
# Kits
# ----------------------------------------------------------------------

def test_known_kit():
    assert get_kit("sky130").name == "sky130"


def test_unknown_kit_is_an_error():
    with pytest.raises(UnknownKit, match="nokit"):
        get_kit("nokit")
    with pytest.raises(UnknownKit, match="nokit"):
        for_kit("nokit")


def test_unknown_layer_is_an_error():
    cell = Cell("bad_layer")
    cell.add_shape("metal9", Box(0, 0, 1, 1))
    with pytest.raises(KeyError, match="metal9"):
        for_kit("sky130").render(cell)


# ----------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------

def test_magic_missing(tmp_path):
    script = tmp_path / "empty.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(magic.ToolMissing, match="magic_absent"):
        magic.run_script(script, tmp_path, [tmp_path / "empty.gds"], program="magic_absent")


def test_magic_run_without_output(tmp_path):
    script = tmp_path / "silent.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(magic.ToolFailed, match="did not write"):
        magic.run_script(script, tmp_path, [tmp_path / "silent.gds"])


def test_magic_script_error(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("load broken\nbox values 0 0 10 10\npaint nolayer\nsave broken\ngds write broken.gds\nquit -noprompt\n")
    with pytest.raises(magic.ToolFailed):
        magic.run_script(script, tmp_path, [tmp_path / "broken.gds"])


def test_magic_writes_a_cell(tmp_path):
    cell = Cell("small_patch")
    cell.add_shape("metal1", Box(0, 0, 1, 1))
    cell.add_label("a", "metal1", Box(0.2, 0.2, 0.5, 0.5), port=1)
    paths = for_kit("sky130").write(cell, tmp_path)
    assert paths["gds"].stat().st_size > 0
    assert "port 1" in paths["mag"].read_text()


# ----------------------------------------------------------------------
# xschem
# ----------------------------------------------------------------------

def test_xschem_missing(tmp_path):
    schematic = tmp_path / "a.sch"
    schematic.write_text("")
    with pytest.raises(magic.ToolMissing, match="xschem_absent"):
        xschem.netlist(schematic, tmp_path, program="xschem_absent")


def test_xschem_missing_schematic(tmp_path):
    with pytest.raises(magic.ToolFailed, match="no schematic"):
        xschem.netlist(tmp_path / "absent.sch", tmp_path)


def test_xschem_garbled_schematic(tmp_path):
    schematic = tmp_path / "garbled.sch"
    schematic.write_text("this is not a schematic\n")
    with pytest.raises(magic.ToolFailed):
        xschem.netlist(schematic, tmp_path / "out")


def test_xschem_unknown_kit(tmp_path):
    schematic = tmp_path / "a.sch"
    schematic.write_text("")
    with pytest.raises(magic.ToolFailed, match="nokit"):
        xschem.netlist(schematic, tmp_path, kit="nokit")


# ----------------------------------------------------------------------
# LEF from a GDS
# ----------------------------------------------------------------------

def test_lef_of_an_sg13g2_structure_keeps_its_ports(tmp_path):
    from mespix.blocks import structures
    from mespix.writers import sg13g2

    cell = structures.switch_az("sg13g2")
    gds = sg13g2.write(cell, tmp_path)["gds"]
    text = magic.write_lef(gds, cell, tmp_path, "sg13g2", "mespix.writers.sg13g2").read_text()
    pins = re.findall(r"(?m)^  PIN (\w+)$", text)
    assert pins == ["a", "b", "phase", "complement", "vss"]
    assert re.search(r"PIN vss\n\s+DIRECTION INOUT ;\n\s+USE GROUND ;", text)
    assert "LAYER Metal1 ;" in text and text.startswith("# switch_az.lef written by Magic")


def test_lef_of_a_cell_without_ports_fails(tmp_path):
    from mespix.cell import Cell

    with pytest.raises(magic.ToolFailed, match="labels no port"):
        magic.write_lef(tmp_path / "none.gds", Cell("bare"), tmp_path, "sg13g2", "a test")


def test_magic_for_an_unknown_kit_fails(tmp_path):
    script = tmp_path / "empty.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(Exception, match="nokit"):
        magic.run_script(script, tmp_path, [], kit="nokit")
