# ----------------------------------------------------------------------
# test_picture.py                  layout pictures rendered by KLayout
# ----------------------------------------------------------------------

import klayout.db as db
import klayout.lay as lay
import pytest

from mespix import picture

WHITE = 0xffffffff
MET1  = db.LayerInfo(68, 20)
LI1   = db.LayerInfo(67, 20)


@pytest.fixture
def gds(tmp_path):
    """A 20 x 10 um top cell: metal 1 on its left half, local interconnect in a child cell on the right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    child = layout.create_cell("tiny_child")
    top.shapes(layout.layer(MET1)).insert(db.DBox(0, 0, 10, 10))
    child.shapes(layout.layer(LI1)).insert(db.DBox(0, 0, 5, 5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(15, 2))))
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    return path


def painted(image, x0, y0, x1, y1) -> bool:
    return any(image.pixel(x, y) != WHITE for x in range(x0, x1) for y in range(y0, y1))


def coloured(image, x0, y0, x1, y1) -> bool:
    """Whether the region holds a pixel that is neither white nor grey."""
    for x in range(x0, x1):
        for y in range(y0, y1):
            pixel = image.pixel(x, y)
            if len({(pixel >> shift) & 0xff for shift in (0, 8, 16)}) > 1:
                return True
    return False


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------

def test_picture_of_asked_width(gds, tmp_path):
    png = tmp_path / "tiny.png"
    assert picture.render(gds, png, width=200) == (200, 104)
    image = lay.PixelBuffer.read_png(str(png))
    assert (image.width(), image.height()) == (200, 104)
    assert coloured(image, 20, 30, 80, 80)
    assert coloured(image, 155, 40, 190, 75)
    assert not painted(image, 110, 20, 135, 90)


def test_command_line(gds, tmp_path, capsys):
    png = tmp_path / "tiny.png"
    assert picture.main([str(gds), str(png), "--cell", "tiny_child", "--width", "120"]) == 0
    assert "120 x 120 px" in capsys.readouterr().out
    assert lay.PixelBuffer.read_png(str(png)).width() == 120


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(picture.PictureError, match="no GDS at .*absent.gds"):
        picture.render(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert not (tmp_path / "absent.png").exists()


def test_missing_cell(gds, tmp_path):
    with pytest.raises(picture.PictureError, match="has no cell nocell"):
        picture.render(gds, tmp_path / "tiny.png", cell="nocell")
    assert picture.main([str(gds), str(tmp_path / "tiny.png"), "--cell", "nocell"]) == 1


def test_missing_layer_properties(gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    with pytest.raises(picture.PictureError, match="no KLayout layer properties"):
        picture.render(gds, tmp_path / "tiny.png")
    with pytest.raises(picture.PictureError, match="no KLayout layer properties"):
        picture.render(gds, tmp_path / "tiny.png", pdk_root=tmp_path / "nopdk")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(picture.PictureError, match="PDK_ROOT is not set"):
        picture.render(gds, tmp_path / "tiny.png")
    assert not (tmp_path / "tiny.png").exists()


def test_layers_outside_the_kit(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("foreign")
    cell.shapes(layout.layer(db.LayerInfo(1000, 0))).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "foreign.gds"
    layout.write(str(path))
    with pytest.raises(picture.PictureError, match="none of the layers"):
        picture.render(path, tmp_path / "foreign.png")


def test_unknown_kit_has_no_colours(gds, tmp_path):
    with pytest.raises(picture.PictureError, match="unknown kit 'nokit'"):
        picture.render(gds, tmp_path / "tiny.png", kit="nokit")


def test_each_kit_names_its_own_colours(tmp_path):
    assert picture.layer_properties(None, "sky130").name == "sky130A.lyp"
    assert picture.layer_properties(None, "sg13g2").name == "sg13g2.lyp"
    with pytest.raises(picture.PictureError, match="sg13g2.lyp"):
        picture.layer_properties(tmp_path, "sg13g2")
