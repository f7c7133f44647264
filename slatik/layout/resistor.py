import klayout.db as db

from .geometry import Canvas, Drawn, check_count, merged_boxes, nm
from .kit import ParameterError, load, um
from .ring import guard_ring
from .rules import rules_of

JOINS = ("series", "parallel", "ladder")


def resistor_array(layout, width=1.0, length=7.5, units=8, join="series", dummies=True,
                   name=None, kit="ihp-sg13g2", nets=None, bulk="VSS", ring=True,
                   margin=0.5, exit_length=0.5):
    """A row of rppd units of one width and length, joined in series, in parallel or as a ladder.

    Units stand vertically with a contact head at each end. In series and as a
    ladder, neighbouring units are joined on Metal1 alternately at the top and the
    bottom, and a ladder brings every tap out. Each terminal leaves the row on a
    Metal2 riser, taps of odd number upwards and the rest downwards. Dummy units
    at both ends have both heads on the bulk net.
    """
    kit = load(kit)
    check_count("units", units)
    if join not in JOINS:
        raise ParameterError(f"join must be one of {', '.join(JOINS)}, not {join!r}")
    check_resistor_size(kit, width, length)
    nets = _terminal_nets(join, units, nets)
    name = name or f"rppd_{join}_w{width:g}_l{length:g}_n{units}".replace(".", "p")

    rules = rules_of(kit)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    pcell = layout.create_cell("rppd", "SG13_dev", {"w": um(width), "l": um(length)})
    if pcell is None:
        raise ParameterError(f"kit {kit.name} has no rppd PCell")
    unit = _read_pcell(layout, pcell, kit)

    # units left to right, dummies first and last
    count = units + 2 * bool(dummies)
    pitch = unit["poly"].width() + rules.rppd_unit_space
    roles = ["dummy"] * bool(dummies) + ["unit"] * units + ["dummy"] * bool(dummies)
    placed = []
    for position, role in enumerate(roles):
        shift = db.Vector(position * pitch, 0)
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(shift)))
        placed.append({"role": role, "bottom": unit["bottom"].moved(shift),
                       "top": unit["top"].moved(shift), "extent": unit["extent"].moved(shift)})
    active = [entry for entry in placed if entry["role"] == "unit"]

    # metal1 joins
    straps = []
    if join == "parallel":
        for side in ("bottom", "top"):
            straps.append(canvas.box("Metal1", active[0][side].left, active[0][side].bottom,
                                     active[-1][side].right, active[0][side].top))
        points = [("bottom", straps[0]), ("top", straps[1])]
    else:
        points = [("bottom", active[0]["bottom"])]
        for index in range(units - 1):
            side = "top" if index % 2 == 0 else "bottom"
            left, right = active[index][side], active[index + 1][side]
            strap = canvas.box("Metal1", left.left, left.bottom, right.right, left.top)
            straps.append(strap)
            points.append((side, strap))
        last = "top" if units % 2 else "bottom"
        points.append((last, active[-1][last]))
        if join == "series":
            points = [points[0], points[-1]]

    extent = db.Box()
    for entry in placed:
        extent += entry["extent"]
    inner = extent.enlarged(nm(margin), nm(margin))

    drawn = Drawn(cell=cell, kit=kit, kind="rppd")
    ring_info = None
    if ring:
        ring_drawn = guard_ring(layout, "ptap", inner, net=bulk, name=f"{name}_ring", kit=kit)
        cell.insert(db.CellInstArray(ring_drawn.cell.cell_index(), db.Trans()))
        ring_info = ring_drawn.info
        drawn.ring = ring_drawn.ring
        reach = drawn.ring.outer
        drawn.pins.extend(ring_drawn.pins)
    else:
        reach = inner

    # dummy heads tied to the ring, or without one to a Metal1 bar beside each dummy
    links = []
    for entry in placed:
        if entry["role"] != "dummy":
            continue
        outward_left = entry["extent"].center().x < extent.center().x
        if ring:
            sides = drawn.ring.sides()
            edge = sides["left"].right if outward_left else sides["right"].left
            for side in ("bottom", "top"):
                head = entry[side]
                links.append(canvas.box("Metal1", min(edge, head.left), head.bottom,
                                        max(edge, head.right), head.top))
        else:
            width_link = rules.m1_bar_width
            if outward_left:
                bar = db.Box(inner.left, inner.bottom, inner.left + width_link, entry["top"].top)
            else:
                bar = db.Box(inner.right - width_link, inner.bottom, inner.right, entry["top"].top)
            links.append(canvas.box("Metal1", bar.left, bar.bottom, bar.right, bar.top))
            for side in ("bottom", "top"):
                head = entry[side]
                canvas.box("Metal1", min(bar.left, head.left), head.bottom,
                           max(bar.right, head.right), head.top)
    if len(links) == 2 and not ring:
        # a bar under the row joins the two dummies' bars
        base = canvas.box("Metal1", inner.left, inner.bottom, inner.right, inner.bottom + rules.m1_bar_width)
        links.append(base)
    drawn.bulk_links = links
    if links and not ring:
        drawn.add(bulk, "Metal1", links[-1])

    # metal2 risers out of the row
    risers = {}
    exit_top = reach.top + nm(exit_length)
    exit_bottom = reach.bottom - nm(exit_length)
    for net, (side, metal) in zip(nets, points):
        riser = _riser(canvas, rules, metal, side, exit_top if side == "top" else exit_bottom)
        drawn.add(net, "Metal2", riser)
        risers[net] = riser

    drawn.info.update(
        join=join, units=units, nets=list(nets), bulk=bulk, placed=placed, active=active,
        straps=straps, risers=risers, sides={net: side for net, (side, _) in zip(nets, points)},
        pitch=pitch, extent=extent, inner=inner, ring=ring_info, pcell=pcell, count=count)
    return drawn


def check_resistor_size(kit, width, length):
    """Width and length of one rppd unit, in um, against the kit's minima and grid."""
    rules = rules_of(kit)
    grid = rules.grid
    for label, value, least in (("width", width, rules.rppd_min_width), ("length", length, rules.rppd_min_length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(f"rppd {label} must be a number of um, not {value!r}")
        if value < least / 1000 - 1e-9:
            raise ParameterError(f"rppd {label} {value} um is below the kit's minimum {least / 1000:g} um")
        if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % grid:
            raise ParameterError(f"rppd {label} {value} um is off the kit's {grid} nm grid")


def _terminal_nets(join, units, nets):
    wanted = units + 1 if join == "ladder" else 2
    if nets is None:
        return [f"T{index}" for index in range(wanted)] if join == "ladder" else ["A", "B"]
    nets = list(nets)
    if len(nets) != wanted:
        raise ParameterError(f"a {join} of {units} units needs {wanted} terminal nets, not {len(nets)}")
    if len(set(nets)) != len(nets):
        raise ParameterError(f"terminal nets {nets} repeat a name")
    return nets


def _read_pcell(layout, pcell, kit):
    def merged(layer):
        return merged_boxes(pcell, kit, layer, key=lambda box: box.bottom)

    heads = merged("Metal1")
    body = merged("PolyRes")
    if len(heads) != 2 or len(body) != 1:
        raise ParameterError(
            f"the kit's rppd PCell drew {len(heads)} Metal1 heads and {len(body)} bodies, not 2 and 1")
    return {"bottom": heads[0], "top": heads[1], "poly": body[0], "extent": pcell.bbox()}


def _riser(canvas, rules, metal, side, end):
    """Via1 row on a Metal1 head or strap and a Metal2 riser from it to `end`."""
    pitch = rules.via + rules.via_space
    span = metal.width() - 2 * rules.via_m1_endcap
    vias = max(1, (span + rules.via_space) // pitch)
    used = vias * pitch - rules.via_space
    first = metal.left + (metal.width() - used) // 2
    first -= first % rules.grid
    y = metal.center().y - rules.via // 2
    y -= y % rules.grid
    for index in range(vias):
        x = first + index * pitch
        canvas.box("Via1", x, y, x + rules.via, y + rules.via)
    pad = db.Box(first - rules.metal_endcap, y - rules.metal_endcap,
                 first + used + rules.metal_endcap, y + rules.via + rules.metal_endcap)
    canvas.box("Metal2", pad.left, pad.bottom, pad.right, pad.top)
    if side == "top":
        return canvas.box("Metal2", pad.left, pad.bottom, pad.right, end)
    return canvas.box("Metal2", pad.left, end, pad.right, pad.top)
