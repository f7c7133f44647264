"""Stand-in for LVS of the ring cells, which signoff cannot judge without a device."""
import klayout.db as db
import pytest

from slatik.layout.kit import load
from slatik.layout.rules import rules_of
from tests.nets import flat_regions


def ring_faults(cell, kind, net):
    kit = load()
    regions = flat_regions(cell, kit, ["Activ", "Metal1", "Cont", "pSD", "NWell", "Metal1.text"])
    faults = []
    active = regions["Activ"].merged()
    metal = regions["Metal1"].merged()
    for name, region in (("Activ", active), ("Metal1", metal)):
        polygons = list(region.each())
        if len(polygons) != 1 or polygons[0].holes() != 1:
            faults.append(f"{name} is not one closed ring")
    if not (active - metal).is_empty():
        faults.append("Metal1 does not cover the whole ring")
    if active.is_empty():
        return faults + ["no ring drawn"]

    outer = active.bbox()
    hole = outer
    if not faults:
        hole = db.Polygon(list(list(active.each())[0].each_point_hole(0))).bbox()
    bands = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top": db.Box(outer.left, hole.top, outer.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }
    for side, band in bands.items():
        if regions["Cont"].inside(db.Region(band) & active).is_empty():
            faults.append(f"no contact on the {side} side")

    if kind == "ptap":
        if not (active - regions["pSD"]).is_empty():
            faults.append("pSD does not cover the ring")
        if not regions["NWell"].interacting(active).is_empty():
            faults.append("a ptap ring lies in NWell")
    else:
        enclosure = rules_of(kit).nwell_active_enclosure
        if not (active.sized(enclosure) - regions["NWell"]).is_empty():
            faults.append("NWell does not enclose the ring")
        if not regions["pSD"].interacting(active).is_empty():
            faults.append("pSD lies on an ntap ring")

    labels = [text for text in cell.begin_shapes_rec(cell.layout().find_layer(*kit.layer("Metal1.text")))]
    names = {shape.shape().text.string for shape in labels}
    if names != {net}:
        faults.append(f"ring labels {sorted(names)}, not {net}")
    return faults


@pytest.fixture(params=["ptap_ring", "ntap_ring"])
def ring_cell(request, catalogue, layout):
    drawn, ports = catalogue.CELLS[request.param](layout)
    catalogue.label_pins(drawn, ports)
    return drawn, ports[0]


def test_catalogue_ring_is_closed(ring_cell):
    drawn, net = ring_cell
    assert ring_faults(drawn.cell, drawn.kind, net) == []


def cut(cell, layers, box):
    layout = cell.layout()
    kit = load()
    for name in layers:
        index = layout.find_layer(*kit.layer(name))
        region = db.Region(cell.begin_shapes_rec(index)) - db.Region(box)
        cell.flatten(True)
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


def test_gap_is_found(ring_cell):
    drawn, net = ring_cell
    inner = drawn.ring.inner
    gap = db.Box(inner.center().x - 200, inner.top - 10, inner.center().x + 200, inner.top + 2000)
    cut(drawn.cell, ["Activ", "Metal1", "Cont"], gap)
    assert "Activ is not one closed ring" in ring_faults(drawn.cell, drawn.kind, net)


def test_side_without_contacts_is_found(ring_cell):
    drawn, net = ring_cell
    side = drawn.ring.sides()["left"]
    cut(drawn.cell, ["Cont"], side)
    assert ring_faults(drawn.cell, drawn.kind, net) == ["no contact on the left side"]


def test_wrong_label_is_found(ring_cell):
    drawn, net = ring_cell
    assert ring_faults(drawn.cell, drawn.kind, "VNOT") == [f"ring labels ['{net}'], not VNOT"]


def test_wrong_kind_is_found(ring_cell):
    drawn, net = ring_cell
    other = "ntap" if drawn.kind == "ptap" else "ptap"
    assert ring_faults(drawn.cell, other, net) != []
