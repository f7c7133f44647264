# deliberate test bug: the contacts of the ptap ring's left side are removed but for
# the lowest keep of them; the corner contacts belong to the top and bottom rows
from slatik.layout.kit import load
from slatik.layout.ring import enclose
from tests.cases.guard_ring.common import new_layout, small_device, write


def build(path, name="side_without_contacts", keep=0):
    layout = new_layout()
    row = small_device(layout, "nmos", f"{name}_row")
    drawn = enclose(layout, row, name)
    side = drawn.ring.sides()["left"]
    shapes = layout.cell(f"{name}_ring").shapes(layout.layer(*load().layer("Cont")))
    column = sorted((shape for shape in shapes.each() if shape.box.inside(side)), key=lambda shape: shape.box.bottom)
    assert len(column) > keep
    for shape in column[keep:]:
        shapes.erase(shape)
    write(layout, path)
    return name
