# deliberate test bug: a clean nmos cell with one shape on layer 255/99, which the
# kit does not define
import klayout.db as db

from slatik.layout.ring import enclose
from tests.cases.guard_ring.common import new_layout, small_device, write


def build(path, name="unknown_layer"):
    layout = new_layout()
    drawn = enclose(layout, small_device(layout, "nmos", f"{name}_row"), name)
    drawn.cell.shapes(layout.layer(255, 99)).insert(db.Box(0, 0, 500, 500))
    write(layout, path)
    return name
