from slatik.layout.ring import enclose
from tests.cases.guard_ring.common import new_layout, small_device, write


def build(path, name="clean_pmos"):
    layout = new_layout()
    row = small_device(layout, "pmos", f"{name}_row")
    enclose(layout, row, name)
    write(layout, path)
    return name
