import klayout.db as db

from slatik.layout.ring import guard_ring
from tests.cases.guard_ring.common import new_layout, write


def build(path, name="ring_only"):
    layout = new_layout()
    guard_ring(layout, "ptap", db.Box(0, 0, 4000, 3000), name=name)
    write(layout, path)
    return name
