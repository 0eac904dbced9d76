# ----------------------------------------------------------------------
# __init__.py                      layout writers, one for each kit
# ----------------------------------------------------------------------

from __future__ import annotations

import importlib

from mespix.kits import get_kit


def for_kit(name: str):
    kit = get_kit(name)
    return importlib.import_module(f"mespix.writers.{kit.name}")
