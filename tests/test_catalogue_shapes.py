"""The catalogue cells against the merged shapes written by tests/cases/catalogue_shapes.py."""
import klayout.db as db
import pytest

from slatik.layout.kit import load
from tests.figures import ROOT, load_module

SHAPES = load_module(ROOT / "tests" / "cases" / "catalogue_shapes.py")
CELLS = list(load_module(ROOT / "layout" / "catalogue.py").CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_cell_as_written(name):
    layout, cell = SHAPES.draw(name)
    assert SHAPES.differences(cell, SHAPES.FOLDER / f"{name}.txt") == []


def test_every_written_file_is_a_catalogue_cell():
    assert sorted(path.stem for path in SHAPES.FOLDER.glob("*.txt")) == sorted(CELLS)


@pytest.fixture
def ring(tmp_path):
    layout, cell = SHAPES.draw("ptap_ring")
    path = tmp_path / "ptap_ring.txt"
    path.write_text(SHAPES.dump(cell, "a test"))
    return layout, cell, path


def add(cell, layer, box):
    layout = cell.layout()
    cell.shapes(layout.layer(*load().layer(layer))).insert(box)


def test_written_cell_matches_itself(ring):
    _, cell, path = ring
    assert SHAPES.differences(cell, path) == []


def test_one_grid_step_more_is_found(ring):
    _, cell, path = ring
    outer = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(*load().layer("Metal1")))).bbox()
    step = db.Box(outer.right, outer.bottom, outer.right + 5, outer.bottom + 5)
    add(cell, "Metal1", step)
    assert SHAPES.differences(cell, path) == [f"layer 8/0 differs by 25 nm2 within {step}"]


def test_shape_inside_a_written_one_is_not_a_change(ring):
    _, cell, path = ring
    outer = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(*load().layer("Metal1")))).bbox()
    add(cell, "Metal1", db.Box(outer.left, outer.bottom, outer.left + 5, outer.bottom + 5))
    assert SHAPES.differences(cell, path) == []


def test_new_layer_is_found(ring):
    _, cell, path = ring
    add(cell, "Metal2", db.Box(0, 0, 200, 200))
    assert SHAPES.differences(cell, path) == ["layer 10/0 is drawn but not written"]


def test_missing_layer_is_found(ring):
    _, cell, path = ring
    layout = cell.layout()
    layout.clear_layer(layout.find_layer(*load().layer("pSD")))
    assert SHAPES.differences(cell, path) == ["layer 14/0 is not drawn"]


def test_changed_text_is_found(ring):
    _, cell, path = ring
    layout = cell.layout()
    cell.shapes(layout.layer(*load().layer("Metal1.text"))).insert(db.Text("VNOT", db.Trans()))
    assert SHAPES.differences(cell, path) == ["texts of layer 8/25 differ"]


@pytest.mark.parametrize("line", ["boxes 5 5 0 0 0", "polygon (0,0;0,5;5,5", "polygon (0,0;0,5;5,5;5,0) junk",
                                  "box 0 0 5 5", "layer 8"])
def test_garbled_line_fails(ring, line):
    _, cell, path = ring
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError, match="cannot read"):
        SHAPES.differences(cell, path)


def test_file_without_shapes_fails(ring, tmp_path):
    _, cell, _ = ring
    path = tmp_path / "empty.txt"
    path.write_text("# nothing\n")
    with pytest.raises(ValueError, match="holds no shape"):
        SHAPES.differences(cell, path)


def test_missing_file_fails(ring, tmp_path):
    _, cell, _ = ring
    with pytest.raises(FileNotFoundError):
        SHAPES.differences(cell, tmp_path / "absent.txt")
