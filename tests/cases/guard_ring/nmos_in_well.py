# deliberate test bug: an nmos sits in an ntap ring whose NWell fills the inside,
# so its gate is in NWell while its source and drain have no pSD
import klayout.db as db

from slatik.layout.geometry import nm
from slatik.layout.ring import guard_ring
from tests.cases.guard_ring.common import new_layout, small_device, write


def build(path, name="nmos_in_well"):
    layout = new_layout()
    row = small_device(layout, "nmos", f"{name}_row")
    ring = guard_ring(layout, "ntap", row.cell.bbox().enlarged(nm(0.6), nm(0.6)), name=f"{name}_ring")
    top = layout.create_cell(name)
    for part in (row, ring):
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))
    write(layout, path)
    return name
