# ----------------------------------------------------------------------
# __init__.py                      pixel blocks built from the primitives
# ----------------------------------------------------------------------

from __future__ import annotations

import importlib


class UnknownBlock(ValueError):
    pass


def builder(name: str):
    """The function that draws block or test structure NAME for a kit."""
    from mespix.blocks import structures

    if name in structures.STRUCTURES:
        return structures.STRUCTURES[name]
    module_name = f"mespix.blocks.{name}"
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name != module_name:
            raise
        raise UnknownBlock(f"no block or test structure {name}") from None
    if not hasattr(module, "build"):
        raise UnknownBlock(f"{module_name} draws no block")
    return module.build
