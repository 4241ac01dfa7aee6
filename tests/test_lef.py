import re
from pathlib import Path

import klayout.db as db
import pytest

from kilt import lef

CELL = "lef_cell"
SCHEMATIC = Path(__file__).parent / "cases" / "lef_cell.spice"
PADS = {"A": (0.30, 1.50, 0.66, 2.10), "Y": (0.78, 1.50, 1.14, 2.10)}
LABELS = {"VSS": (0.48, 0.0), "VDD": (0.48, 3.78), "A": (0.48, 1.80), "Y": (0.96, 1.80)}


def draw(folder, width=1.44, labels=LABELS, pads=PADS, upper=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    boundary, metal1, text = (layout.layer(*pair) for pair in ((189, 4), (8, 0), (8, 25)))
    cell.shapes(boundary).insert(db.DBox(0, 0, width, 3.78))
    for layer, box in upper:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    for box in [(0, -0.22, width, 0.22), (0, 3.56, width, 4.0), *pads.values()]:
        cell.shapes(metal1).insert(db.DBox(*box))
    for name, (x, y) in labels.items():
        cell.shapes(text).insert(db.DText(name, db.DTrans(x, y)))

    path = folder / f"{CELL}.gds"
    layout.write(str(path))
    return path


def test_abstract(tmp_path):
    text = lef.abstract(draw(tmp_path), CELL, SCHEMATIC)
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert (float(size[1]), float(size[2])) == pytest.approx((1.44, 3.78))
    assert "\n  SITE CoreSite ;\n" in text
    pins = dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;$", text, re.M))
    assert pins == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert "RECT 0.300 1.500 0.660 2.100 ;\n    END\n  END A" in text


def test_upper_metal_obstructs(tmp_path):
    upper = [((10, 0), (0.30, 0.60, 1.14, 0.80)), ((30, 0), (0.20, 2.40, 1.24, 2.60))]
    text = lef.abstract(draw(tmp_path, upper=upper), CELL, SCHEMATIC)
    obstruction = text[text.index("  OBS"):]
    assert "LAYER Metal2 ;\n      RECT 0.300 0.600 1.140 0.800 ;" in obstruction
    assert "LAYER Metal3 ;\n      RECT 0.200 2.400 1.240 2.600 ;" in obstruction
    assert "Metal4" not in text


@pytest.mark.parametrize("layer", [(10, 0), (30, 0)])
def test_upper_metal_band(tmp_path, layer):
    inside = [(layer, (0.30, 0.43, 0.50, 3.35))]
    lef.upper_metal_in_band(draw(tmp_path, upper=inside), CELL)
    assert lef.abstract(draw(tmp_path, upper=inside), CELL, SCHEMATIC)
    for box in [(0.30, 0.425, 0.50, 1.00), (0.30, 2.00, 0.50, 3.355)]:
        with pytest.raises(lef.LefError, match="outside 0.43 to 3.35"):
            lef.upper_metal_in_band(draw(tmp_path, upper=[(layer, box)]), CELL)
        with pytest.raises(lef.LefError, match="outside 0.43 to 3.35"):
            lef.abstract(draw(tmp_path, upper=[(layer, box)]), CELL, SCHEMATIC)


def test_built_cells_keep_the_band():
    cells = sorted(path.parent.name for path in (Path(__file__).parents[1] / "cells").glob("*/*.rb"))
    assert "ki_mtxlat_1" in cells
    for cell in cells:
        lef.upper_metal_in_band(Path(__file__).parents[1] / "build" / "gds" / f"{cell}.gds", cell)


def test_band_of_a_missing_gds(tmp_path):
    with pytest.raises(lef.LefError, match="no GDS"):
        lef.upper_metal_in_band(tmp_path / "absent.gds", CELL)


def test_main(tmp_path):
    output = tmp_path / "lef" / f"{CELL}.lef"
    arguments = [CELL, "--gds", str(draw(tmp_path)), "--schematic", str(SCHEMATIC), "--output", str(output)]
    assert lef.main(arguments) == 0
    assert output.read_text().rstrip().endswith("END LIBRARY")


def test_unlabelled_port(tmp_path):
    labels = {name: place for name, place in LABELS.items() if name != "A"}
    with pytest.raises(lef.LefError, match=r"port A\b"):
        lef.abstract(draw(tmp_path, labels=labels), CELL, SCHEMATIC)


def test_missing_gds(tmp_path, capsys):
    missing = tmp_path / "absent.gds"
    with pytest.raises(lef.LefError, match="absent.gds"):
        lef.abstract(missing, CELL, SCHEMATIC)

    output = tmp_path / "absent.lef"
    assert lef.main([CELL, "--gds", str(missing), "--schematic", str(SCHEMATIC), "--output", str(output)]) == 1
    assert capsys.readouterr().err.startswith("kilt.lef: ")
    assert not output.exists()


def test_label_off_metal(tmp_path):
    labels = {**LABELS, "A": (0.48, 2.80)}
    with pytest.raises(lef.LefError, match=r"label A is not on Metal1"):
        lef.abstract(draw(tmp_path, labels=labels), CELL, SCHEMATIC)


def test_garbled_pininfo(tmp_path):
    schematic = tmp_path / "garbled.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("A:I", "A:X"))
    with pytest.raises(lef.LefError, match="A:X"):
        lef.abstract(draw(tmp_path), CELL, schematic)


@pytest.mark.parametrize("width", [1.50, 1.441])
def test_partial_site(tmp_path, width):
    with pytest.raises(lef.LefError, match="whole number"):
        lef.abstract(draw(tmp_path, width), CELL, SCHEMATIC)


def test_label_just_off_metal(tmp_path):
    assert lef.abstract(draw(tmp_path, labels={**LABELS, "A": (0.66, 1.80)}), CELL, SCHEMATIC)
    with pytest.raises(lef.LefError, match=r"label A is not on Metal1"):
        lef.abstract(draw(tmp_path, labels={**LABELS, "A": (0.661, 1.80)}), CELL, SCHEMATIC)


def test_garbled_gds(tmp_path):
    junk = tmp_path / f"{CELL}.gds"
    junk.write_text("not a layout\n")
    with pytest.raises(lef.LefError, match="not a readable layout"):
        lef.abstract(junk, CELL, SCHEMATIC)


def test_missing_schematic(tmp_path):
    with pytest.raises(lef.LefError, match="no schematic"):
        lef.abstract(draw(tmp_path), CELL, tmp_path / "absent.spice")


@pytest.mark.parametrize("pad", [(0.335, 1.575, 0.625, 1.785), (0.375, 1.535, 0.585, 1.825)])
def test_via_window(tmp_path, pad):
    labels = {**LABELS, "A": ((pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)}
    assert lef.abstract(draw(tmp_path, labels=labels, pads={**PADS, "A": pad}), CELL, SCHEMATIC)


@pytest.mark.parametrize("pad", [(0.34, 1.575, 0.625, 1.785), (0.335, 1.575, 0.625, 1.78), (0.50, 1.40, 0.70, 2.10)])
def test_pin_off_track(tmp_path, pad):
    labels = {**LABELS, "A": ((pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)}
    with pytest.raises(lef.LefError, match="pin A covers no track crossing"):
        lef.abstract(draw(tmp_path, labels=labels, pads={**PADS, "A": pad}), CELL, SCHEMATIC)
