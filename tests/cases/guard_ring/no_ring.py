# deliberate test bug: the nmos is drawn without a guard ring
import klayout.db as db

from tests.cases.guard_ring.common import new_layout, small_device, write


def build(path, name="no_ring"):
    layout = new_layout()
    row = small_device(layout, "nmos", f"{name}_row")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans()))
    write(layout, path)
    return name
