# deliberate test bug: the ptap ring is cut across its top side, one contact wide,
# through Activ, Metal1 and the contact there
from slatik.layout.ring import enclose
from tests.cases.guard_ring.common import cut, gap_across_top, new_layout, small_device, write


def build(path, name="ring_gap"):
    layout = new_layout()
    row = small_device(layout, "nmos", f"{name}_row")
    drawn = enclose(layout, row, name)
    ring_cell, gap = gap_across_top(layout, drawn)
    cut(ring_cell, ["Activ", "Metal1", "Cont"], gap)
    write(layout, path)
    return name
