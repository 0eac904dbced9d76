# ----------------------------------------------------------------------
# magic.py                         batch Magic runner
# ----------------------------------------------------------------------
"""Runs a Magic Tcl script in batch and fails loudly on anything odd."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from mespix.kits import get_kit


class ToolMissing(RuntimeError):
    pass


class ToolFailed(RuntimeError):
    pass


ERROR = re.compile(r"^(Error|Unrecognized|.*\berror\b.*:|.*invalid command name|Unknown layer|Unknown command|Bad )", re.I | re.M)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolMissing("PDK_ROOT is not set")
    return Path(root)


def run_script(script: Path, folder: Path, expect: list[Path], program: str = "magic", kit: str = "sky130") -> str:
    """Run SCRIPT in FOLDER with the kit's Magic set-up; every file in EXPECT must be written anew."""
    if shutil.which(program) is None:
        raise ToolMissing(f"{program} is not on PATH; mespix needs it to write layouts")
    relative = get_kit(kit).magic_rc
    if not relative:
        raise ToolMissing(f"kit {kit} names no Magic start-up file")
    rcfile = pdk_root() / relative
    if not rcfile.exists():
        raise ToolMissing(f"no Magic start-up file at {rcfile}")
    for path in expect:
        path.unlink(missing_ok=True)

    done = subprocess.run([program, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=folder, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (folder / f"{script.stem}.magic.txt").write_text(output)

    errors = [line for line in output.splitlines() if ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise ToolFailed(f"{program} failed on {script.name} (exit {done.returncode}): " + "; ".join(errors[:5]))
    missing = [str(path) for path in expect if not path.exists()]
    if missing:
        raise ToolFailed(f"{program} ran {script.name} but did not write {', '.join(missing)}")
    return output


# ----------------------------------------------------------------------
# LEF from a GDS
# ----------------------------------------------------------------------

def write_lef(gds: Path, cell, folder: Path, kit: str, writer: str) -> Path:
    """FOLDER/NAME.lef written by Magic from the GDS of CELL, with its ports as the cell labels them."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    lines = ["gds readonly true", f"gds read {gds}", f"load {cell.name}", "select top cell"]
    ported = sorted((label for label in cell.labels if label.port is not None), key=lambda label: label.port)
    if not ported:
        raise ToolFailed(f"cell {cell.name} labels no port, so its LEF would have no pin")
    lines += ["port makeall"]
    for label in ported:
        lines.append(f"port {label.net} index {label.port}")
        if label.direction:
            lines.append(f"port {label.net} class {label.direction}")
        if label.use:
            lines.append(f"port {label.net} use {label.use}")
    lef = folder / f"{cell.name}.lef"
    lines += [f"lef write {lef}", "quit -noprompt"]
    script = folder / f"{cell.name}_lef.tcl"
    script.write_text("\n".join(lines) + "\n")
    run_script(script, folder, [lef], kit=kit)
    lef.write_text(f"# {lef.name} written by Magic's lef write from the GDS of {writer}; "
                   "generated, not edited by hand\n" + lef.read_text())
    return lef
