# ----------------------------------------------------------------------
# xschem.py                        batch xschem netlister
# ----------------------------------------------------------------------
"""Netlists an xschem schematic in batch as a .subckt, failing loudly."""

from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mespix.magic import ToolFailed, ToolMissing, pdk_root


@dataclass(frozen=True)
class KitSetup:
    rcfile: str        # under PDK_ROOT
    pdk: str           # PDK of the xschem run, read by the kit's xschemrc
    lvs_netlist: int


# kit set-ups by mespix kit name
KIT_SETUPS = {
    "sky130": KitSetup("sky130A/libs.tech/xschem/xschemrc", "sky130A", 1),
    # The IHP symbols write M and C lines in lvs mode, but the kit's devices are subcircuits, so
    # SG13G2 keeps the simulation format and its X lines.
    "sg13g2": KitSetup("ihp-sg13g2/libs.tech/xschem/xschemrc", "ihp-sg13g2", 0),
}


def kit_setup(kit: str) -> tuple[Path, dict, int]:
    """The xschemrc, the environment additions and the lvs_netlist flag for KIT."""
    try:
        setup = KIT_SETUPS[kit]
    except KeyError:
        known = ", ".join(sorted(KIT_SETUPS))
        raise ToolFailed(f"no xschem set-up for kit {kit!r}; mespix netlists for {known}") from None
    return pdk_root() / setup.rcfile, {"PDK": setup.pdk}, setup.lvs_netlist


def netlist(schematic: Path, folder: Path, kit: str = "sky130", program: str = "xschem") -> Path:
    """Write FOLDER/NAME.spice from SCHEMATIC; returns its path."""
    schematic, folder = Path(schematic).resolve(), Path(folder).resolve()
    if shutil.which(program) is None:
        raise ToolMissing(f"{program} is not on PATH; mespix needs it to netlist schematics")
    if not schematic.exists():
        raise ToolFailed(f"no schematic at {schematic}")
    rcfile, kit_environment, lvs_netlist = kit_setup(kit)
    if not rcfile.exists():
        raise ToolMissing(f"no xschemrc at {rcfile}")
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{schematic.stem}.spice"
    output.unlink(missing_ok=True)

    # xschem exits 1 with no netlist where HOME has no .xschem, so a private HOME is made for it
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    # PDK must name the kit, because the machine's own PDK would point the kit's xschemrc at another kit.
    environment = {**os.environ, **kit_environment, "HOME": str(home)}
    # The schematic's own folder holds the symbols of the project's blocks.
    settings = (f"set top_is_subckt 1; set lvs_netlist {lvs_netlist}; set undo_type memory; "
                f"append XSCHEM_LIBRARY_PATH :{schematic.parent}")
    done = subprocess.run([program, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", settings,
                           "-o", str(folder), str(schematic)],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
    (folder / f"{schematic.stem}.xschem.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.exists():
        raise ToolFailed(f"{program} did not netlist {schematic.name} (exit {done.returncode})")
    text = output.read_text()
    if f".subckt {schematic.stem} " not in text.lower():
        raise ToolFailed(f"{program} wrote {output.name} without .subckt {schematic.stem}")

    # xschem can exit 0 with a comment in place of an instance whose symbol it did not find
    missing = [line.split()[1] for line in text.splitlines() if line.startswith("*") and "IS MISSING" in line]
    if missing:
        raise ToolFailed(f"{program} found no symbol for {', '.join(missing)} in {schematic.name}")
    return output
