import klayout.db as db

from .geometry import Canvas, Drawn, Ring, check_kind, nm, snap_up
from .kit import ParameterError, load
from .rules import rules_of

RING_FOR = {"nmos": "ptap", "pmos": "ntap"}


def guard_ring(layout, kind="ptap", enclose=None, width=0.5, net=None, name=None,
               fill_well=True, kit="ihp-sg13g2"):
    """A closed ring of substrate (ptap) or well (ntap) contacts around a box.

    enclose: the box (database units) that the ring's inner edge surrounds.
    The whole ring carries Metal1 and a row of contacts on each side. An ntap
    ring sits in NWell, which also fills the inside when fill_well is set.
    """
    kit = load(kit)
    check_kind(kind, ("ptap", "ntap"))
    if enclose is None or enclose.empty() or enclose.width() <= 0 or enclose.height() <= 0:
        raise ParameterError("a guard ring needs a box to enclose")
    rules = rules_of(kit)
    grid = rules.grid
    ring = snap_up(nm(width), grid)
    least = rules.cont + 2 * rules.cont_active_enclosure
    if ring < least:
        raise ParameterError(f"ring width {width} um is below {least / 1000} um, the least that holds a contact")
    net = net or ("VSS" if kind == "ptap" else "VDD")
    name = name or f"{kind}_ring_{enclose.width()}x{enclose.height()}"

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    inner = db.Box(enclose.left - enclose.left % grid, enclose.bottom - enclose.bottom % grid,
                   snap_up(enclose.right, grid), snap_up(enclose.top, grid))
    outer = inner.enlarged(ring, ring)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    for box in sides.values():
        canvas.box("Activ", box.left, box.bottom, box.right, box.top)
        canvas.box("Metal1", box.left, box.bottom, box.right, box.top)

    if kind == "ptap":
        implant = rules.psd_active_enclosure
        for box in sides.values():
            grown = box.enlarged(implant, implant)
            canvas.box("pSD", grown.left, grown.bottom, grown.right, grown.top)
    else:
        well = rules.nwell_active_enclosure
        grown = outer.enlarged(well, well)
        if fill_well:
            canvas.box("NWell", grown.left, grown.bottom, grown.right, grown.top)
        else:
            hollow = inner.enlarged(-well, -well)
            if hollow.width() <= 0 or hollow.height() <= 0:
                canvas.box("NWell", grown.left, grown.bottom, grown.right, grown.top)
            else:
                for box in (db.Box(grown.left, grown.bottom, grown.right, hollow.bottom),
                            db.Box(grown.left, hollow.top, grown.right, grown.top),
                            db.Box(grown.left, hollow.bottom, hollow.left, hollow.top),
                            db.Box(hollow.right, hollow.bottom, grown.right, hollow.top)):
                    canvas.box("NWell", box.left, box.bottom, box.right, box.top)

    contacts = _place_contacts(canvas, outer, inner, ring, rules.cont, rules.cont_space, grid)
    drawn = Drawn(cell=cell, kit=kit, kind=kind)
    drawn.ring = Ring(kind, net, inner, outer)
    for side in ("bottom", "top", "left", "right"):
        drawn.add(net, "Metal1", sides[side])
    drawn.info.update(inner=inner, outer=outer, sides=sides, contacts=contacts, net=net)
    return drawn


def _place_contacts(canvas, outer, inner, ring, cont, space, grid):
    """A row of contacts along each side, evenly spread, corners included once."""
    pitch = cont + space
    offset = (ring - cont) // 2
    offset -= offset % grid
    counts = {}

    def row(start, stop):
        count = max(1, (stop - start - cont) // pitch + 1)
        used = (count - 1) * pitch + cont
        first = start + ((stop - start - used) // 2 // grid) * grid
        return [first + index * pitch for index in range(count)]

    # top and bottom rows run corner to corner
    for side, y in (("bottom", outer.bottom + offset), ("top", inner.top + offset)):
        xs = row(outer.left + offset, outer.right - offset)
        for x in xs:
            canvas.box("Cont", x, y, x + cont, y + cont)
        counts[side] = len(xs)
    # side columns stop a contact space short of the corner contacts
    low = outer.bottom + offset + cont + space
    high = outer.top - offset - cont - space
    for side, x in (("left", outer.left + offset), ("right", inner.right + offset)):
        ys = row(low, high) if high - low >= cont else []
        for y in ys:
            canvas.box("Cont", x, y, x + cont, y + cont)
        counts[side] = len(ys)
    return counts


def enclose(layout, drawn, name, margin=0.5, width=0.5, kit="ihp-sg13g2"):
    """A new cell holding a drawn row inside its guard ring, with the row's bulk strips tied to the ring."""
    kit = load(kit)
    ring_kind = RING_FOR[drawn.kind]
    net = drawn.info["bulk"]
    inner = drawn.cell.bbox().enlarged(nm(margin), nm(margin))
    ring = guard_ring(layout, ring_kind, inner, width=width, net=net, name=f"{name}_ring", kit=kit)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    canvas = Canvas(layout, top, kit)
    sides = ring.ring.sides()
    for link in drawn.bulk_links:
        if link.center().x < inner.center().x:
            canvas.box("Metal1", sides["left"].right, link.bottom, link.right, link.top)
        else:
            canvas.box("Metal1", link.left, link.bottom, sides["right"].left, link.top)
    result = Drawn(cell=top, kit=kit, kind=drawn.kind, ring=ring.ring)
    # the ring stands for the row's bulk ties; a source strap on the bulk net stays a terminal
    result.pins = ring.pins + [pin for pin in drawn.pins if pin.net != net or pin.layer != "Metal1"]
    result.info.update(drawn.info)
    result.info.update(ring=ring.info, row=drawn)
    return result
