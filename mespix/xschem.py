# ----------------------------------------------------------------------
# xschem.py                        batch xschem netlister
# ----------------------------------------------------------------------
"""Netlists an xschem schematic in batch as a .subckt, failing loudly."""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from mespix.magic import ToolFailed, ToolMissing, pdk_root

RC_FILES = {"sky130": "sky130A/libs.tech/xschem/xschemrc"}


def netlist(schematic: Path, folder: Path, kit: str = "sky130", program: str = "xschem") -> Path:
    """Write FOLDER/NAME.spice from SCHEMATIC; returns its path."""
    schematic, folder = Path(schematic).resolve(), Path(folder).resolve()
    if shutil.which(program) is None:
        raise ToolMissing(f"{program} is not on PATH; mespix needs it to netlist schematics")
    if not schematic.exists():
        raise ToolFailed(f"no schematic at {schematic}")
    try:
        rcfile = pdk_root() / RC_FILES[kit]
    except KeyError:
        raise ToolFailed(f"no xschem set-up for kit {kit!r}") from None
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{schematic.stem}.spice"
    output.unlink(missing_ok=True)

    # xschem exits 1 with no netlist where HOME has no .xschem, so a private HOME is made for it
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "HOME": str(home)}
    # The schematic's own folder holds the symbols of the project's blocks.
    settings = ("set top_is_subckt 1; set lvs_netlist 1; set undo_type memory; "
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
