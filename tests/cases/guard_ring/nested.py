# deliberate test bug: an nmos inside two rings, neither good, an ntap ring (wrong
# type) and a ptap ring cut open across its top side; inner picks which lies inside
import klayout.db as db

from slatik.layout.geometry import nm
from slatik.layout.ring import guard_ring
from tests.cases.guard_ring.common import cut, new_layout, small_device, write


def build(path, name="nested", inner="ntap"):
    layout = new_layout()
    row = small_device(layout, "nmos", f"{name}_row")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans()))
    opening = row.cell.bbox().enlarged(nm(0.6), nm(0.6))
    for kind in (inner, "ptap" if inner == "ntap" else "ntap"):
        ring = guard_ring(layout, kind, opening, fill_well=False, name=f"{name}_{kind}_ring")
        top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
        if kind == "ptap":
            side = ring.ring.sides()["top"]
            middle = side.center().x
            cut(ring.cell, ["Activ", "Metal1", "Cont"], db.Box(middle - 200, side.bottom, middle + 200, side.top))
        opening = ring.ring.outer.enlarged(nm(1.5), nm(1.5))
    write(layout, path)
    return name
