# deliberate test bug: each device gets the other kind's ring, an ntap ring (its
# NWell only under the ring) around an nmos, a ptap ring around a pmos
import klayout.db as db

from slatik.layout.geometry import nm
from slatik.layout.ring import guard_ring
from tests.cases.guard_ring.common import new_layout, small_device, write

OTHER = {"nmos": "ntap", "pmos": "ptap"}


def build(path, name="wrong_type", kind="nmos"):
    layout = new_layout()
    row = small_device(layout, kind, f"{name}_row")
    opening = row.cell.bbox().enlarged(nm(0.6), nm(0.6))
    ring = guard_ring(layout, OTHER[kind], opening, fill_well=False, name=f"{name}_ring")
    top = layout.create_cell(name)
    for part in (row, ring):
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))
    write(layout, path)
    return name
