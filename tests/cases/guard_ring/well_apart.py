# deliberate test bug: the ntap ring's NWell lies under the ring alone, and the
# pmos sits in an NWell plate of its own that stops gap um short of the ring's;
# with a gap of 0 the two wells touch and merge
import klayout.db as db

from slatik.layout.geometry import Canvas, nm
from slatik.layout.kit import load
from slatik.layout.ring import guard_ring
from slatik.layout.rules import rules_of
from tests.cases.guard_ring.common import new_layout, small_device, write


def build(path, name="well_apart", gap=0.005):
    layout = new_layout()
    kit = load()
    row = small_device(layout, "pmos", f"{name}_row")
    ring = guard_ring(layout, "ntap", row.cell.bbox().enlarged(nm(1.0), nm(1.0)), fill_well=False,
                      name=f"{name}_ring")
    top = layout.create_cell(name)
    for part in (row, ring):
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))
    shrink = rules_of(kit).nwell_active_enclosure + nm(gap)
    plate = ring.ring.inner.enlarged(-shrink, -shrink)
    Canvas(layout, top, kit).box("NWell", plate.left, plate.bottom, plate.right, plate.top)
    write(layout, path)
    return name
