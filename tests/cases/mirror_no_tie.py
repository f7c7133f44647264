# deliberate test bug: the mirror with the Via2 of its diode tie removed, so the gate floats off the drain
from slatik.layout.mirror import mirror


def build(layout):
    drawn = mirror(layout, "nmos", 2.0, 0.5, name="no_tie")
    row = drawn.info["row"].cell
    shapes = row.shapes(layout.find_layer(*drawn.kit.layer("Via2")))
    tie = set(drawn.info["tie"]["vias"])
    for shape in [shape for shape in shapes.each() if shape.box in tie]:
        shapes.erase(shape)
    return drawn
