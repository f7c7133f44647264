# deliberate test bug: the ptap ring's Activ is cut one contact wide across its top
# side, with the contact there, while its Metal1 runs on unbroken
from slatik.layout.ring import enclose
from tests.cases.guard_ring.common import cut, gap_across_top, new_layout, small_device, write


def build(path, name="activ_gap"):
    layout = new_layout()
    row = small_device(layout, "nmos", f"{name}_row")
    drawn = enclose(layout, row, name)
    ring_cell, gap = gap_across_top(layout, drawn)
    cut(ring_cell, ["Activ", "Cont"], gap)
    write(layout, path)
    return name
