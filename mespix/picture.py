# ----------------------------------------------------------------------
# picture.py                       layout picture rendered by KLayout
# ----------------------------------------------------------------------
"""python -m mespix.picture GDS PNG [--cell NAME] [--width PIXELS] [--kit KIT]"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from mespix.kits import UnknownKit, get_kit

WIDTH            = 800
MARGIN           = 0.02      # of the cell's larger side, on every side
BACKGROUND       = "#ffffff"


class PictureError(RuntimeError):
    pass


def layer_properties(pdk_root: Path | None = None, kit: str = "sky130") -> Path:
    try:
        relative = get_kit(kit).layer_properties
    except UnknownKit as error:
        raise PictureError(str(error)) from None
    if not relative:
        raise PictureError(f"kit {kit} names no KLayout layer properties")
    if pdk_root is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise PictureError("PDK_ROOT is not set; the picture needs the kit's KLayout layer properties")
        pdk_root = Path(root)
    path = Path(pdk_root) / relative
    if not path.is_file():
        raise PictureError(f"no KLayout layer properties at {path}; the picture would be uncoloured")
    return path


def top_cell(layout: db.Layout, gds: Path, name: str | None) -> db.Cell:
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise PictureError(f"{gds} has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise PictureError(f"{gds} has {len(tops)} top cells ({names}); name one with --cell")
    return tops[0]


def render(gds: Path, png: Path, cell: str | None = None, width: int = WIDTH,
           pdk_root: Path | None = None, kit: str = "sky130") -> tuple[int, int]:
    """Write PNG of CELL in GDS, WIDTH pixels wide; return its width and height."""
    gds, png = Path(gds), Path(png)
    if width < 16:
        raise PictureError(f"a picture {width} px wide is too narrow")
    if not gds.is_file():
        raise PictureError(f"no GDS at {gds}")
    properties = layer_properties(pdk_root, kit)

    # Layout and cell
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    cellview = view.cellview(index)
    layout = cellview.layout()
    shown = top_cell(layout, gds, cell)
    cellview.cell = shown
    box = shown.dbbox()
    if box.empty():
        raise PictureError(f"cell {shown.name} in {gds} is empty")

    # Colours of the kit
    view.load_layer_props(str(properties), index, False)
    matched = 0
    entry = view.begin_layers()
    while not entry.at_end():
        if entry.current().layer_index() >= 0:
            matched += 1
        entry.next()
    if matched == 0:
        raise PictureError(f"none of the layers in {gds} is in {properties}")
    view.add_missing_layers()

    # Display
    # A batch view starts with a dotted grid and a scale bar and shows only the top cell's frame;
    # the grid goes and max_hier opens every level.
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.max_hier()
    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    view.zoom_box(frame)
    height = max(1, round(width * frame.height() / frame.width()))

    # Image
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 1, frame, False)
    if not png.is_file():
        raise PictureError(f"KLayout did not write {png}")
    return width, height


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mespix.picture",
                                     description="render a GDS cell to a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to show; the single top cell when left out")
    parser.add_argument("--width", type=int, default=WIDTH, help="pixels; the height follows the cell")
    parser.add_argument("--kit", default="sky130", help="kit whose layer colours to use")
    arguments = parser.parse_args(argv)
    try:
        width, height = render(Path(arguments.gds), Path(arguments.png), arguments.cell, arguments.width,
                               kit=arguments.kit)
    except PictureError as error:
        print(f"mespix: error: {error}", file=sys.stderr)
        return 1
    print(f"mespix: picture {arguments.png}, {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
