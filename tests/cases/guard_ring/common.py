import klayout.db as db

from slatik.layout.device import device
from slatik.layout.geometry import DBU
from slatik.layout.kit import load


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def small_device(layout, kind, name):
    return device(layout, kind, width=1.0, length=0.13, fingers=2, name=name)


def write(layout, path):
    layout.write(str(path))


def cut(cell, layers, box):
    """Removes a box from the given kit layers of one cell's own shapes."""
    layout = cell.layout()
    kit = load()
    for name in layers:
        index = layout.layer(*kit.layer(name))
        kept = db.Region(cell.shapes(index)) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def gap_across_top(layout, drawn):
    """The ring cell and a box one contact wide across its top side, over the middle contact."""
    kit = load()
    ring_cell = layout.cell(f"{drawn.cell.name}_ring")
    top = drawn.ring.sides()["top"]
    index = layout.layer(*kit.layer("Cont"))
    contacts = sorted((shape.box for shape in ring_cell.shapes(index).each() if shape.box.bottom >= top.bottom),
                      key=lambda box: box.left)
    middle = contacts[len(contacts) // 2]
    return ring_cell, db.Box(middle.left, top.bottom, middle.right, top.top)
