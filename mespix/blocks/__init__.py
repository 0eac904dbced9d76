# ----------------------------------------------------------------------
# __init__.py                      pixel blocks built from the primitives
# ----------------------------------------------------------------------

from __future__ import annotations

import importlib


def builder(name: str):
    """The function that draws block or test structure NAME for a kit."""
    from mespix.blocks import structures

    if name in structures.STRUCTURES:
        return structures.STRUCTURES[name]
    try:
        module = importlib.import_module(f"mespix.blocks.{name}")
    except ModuleNotFoundError:
        raise KeyError(f"no block or test structure {name!r}") from None
    if not hasattr(module, "build"):
        raise KeyError(f"mespix.blocks.{name} draws no block")
    return module.build
