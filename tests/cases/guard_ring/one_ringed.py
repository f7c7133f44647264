# deliberate test bug: of two nmos side by side, only one is in a ptap ring; the
# other, drawn in cell NAME_bare_row, has none
import klayout.db as db

from slatik.layout.ring import enclose
from tests.cases.guard_ring.common import new_layout, small_device, write

PITCH = 10000


def build(path, name="one_ringed", ringed_first=True):
    layout = new_layout()
    ringed = enclose(layout, small_device(layout, "nmos", f"{name}_ringed_row"), f"{name}_ringed")
    bare = small_device(layout, "nmos", f"{name}_bare_row")
    order = [ringed, bare] if ringed_first else [bare, ringed]
    top = layout.create_cell(name)
    for position, part in enumerate(order):
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(position * PITCH, 0)))
    write(layout, path)
    return name
