# deliberate test bug: the ptap ring's Metal1 is cut one contact wide across its top
# side, with the contact there, while its Activ stays closed
from slatik.layout.ring import enclose
from tests.cases.guard_ring.common import cut, gap_across_top, new_layout, small_device, write


def build(path, name="metal_gap"):
    layout = new_layout()
    row = small_device(layout, "nmos", f"{name}_row")
    drawn = enclose(layout, row, name)
    ring_cell, gap = gap_across_top(layout, drawn)
    cut(ring_cell, ["Metal1", "Cont"], gap)
    write(layout, path)
    return name
