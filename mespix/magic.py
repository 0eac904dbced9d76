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


def run_script(script: Path, folder: Path, expect: list[Path], program: str = "magic") -> str:
    """Run SCRIPT in FOLDER; every file in EXPECT must be written anew."""
    if shutil.which(program) is None:
        raise ToolMissing(f"{program} is not on PATH; mespix needs it to write layouts")
    rcfile = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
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
