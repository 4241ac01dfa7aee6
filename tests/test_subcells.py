import klayout.db as db
import pytest

from kilt import subcells


def draw(folder, top, children):
    layout = db.Layout()
    cell = layout.create_cell(top)
    for name in children:
        child = layout.create_cell(name)
        child.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    path = folder / f"{top}.gds"
    layout.write(str(path))
    return path


def test_distinct_names(tmp_path):
    first = draw(tmp_path, "first", ["first_nmos_1", "first_pmos_1"])
    second = draw(tmp_path, "second", ["second_nmos_1"])
    assert subcells.clashes([first, second]) == []
    assert subcells.main([str(first), str(second)]) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_shared_subcell_in_either_order(tmp_path, order):
    first = draw(tmp_path, "first", ["nmos", "pmos$1"])
    second = draw(tmp_path, "second", ["nmos"])
    paths = [first, second][::order]
    assert subcells.clashes(paths) == [f"nmos is in {paths[0].name}, {paths[1].name}"]
    assert subcells.main([str(path) for path in paths]) == 1


def test_subcell_named_as_another_top(tmp_path):
    first = draw(tmp_path, "first", ["second"])
    second = draw(tmp_path, "second", [])
    assert subcells.clashes([first, second]) == ["second is in first.gds, second.gds"]


def test_missing_and_garbled(tmp_path):
    with pytest.raises(subcells.SubcellError, match="no GDS"):
        subcells.names(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(subcells.SubcellError, match="not readable"):
        subcells.names(garbled)
    assert subcells.main([str(garbled)]) == 1
