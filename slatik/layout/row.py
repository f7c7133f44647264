from dataclasses import dataclass

import klayout.db as db

from .geometry import Canvas, Drawn, Terminal, centred, check_count, check_size, merged_boxes, snap_up
from .kit import ParameterError, um
from .rules import rules_of

DUMMY = "dummy"
STRAP_INSET = 200  # nm; see _draw_straps


@dataclass
class Member:
    """One device of a row: the nets of its gate, source and drain."""

    gate: str
    source: str
    drain: str


def assign_strips(fingers, members, bulk, dummies):
    """Net of each diffusion strip of a row of fingers, or a ParameterError.

    Fingers alternate in direction, so each strip is shared by two neighbours and
    must carry the same net from both sides.
    """
    count = len(fingers)
    choices = []
    for first in ("source", "drain"):
        nets = []
        consistent = True
        for strip in range(count + 1):
            sides = []
            for finger, side in ((strip - 1, "right"), (strip, "left")):
                if not 0 <= finger < count:
                    continue
                role = first if (finger % 2 == 0) == (side == "left") else _other(first)
                sides.append(_strip_net(fingers, finger, side, role, members, bulk, dummies))
            named = {net for net in sides if net is not None}
            if len(named) > 1:
                consistent = False
                break
            nets.append(named.pop() if named else bulk)
        if consistent:
            ends = [nets[dummies], nets[count - dummies]]
            sources = {member.source for member in members.values()}
            choices.append((sum(net in sources for net in ends), nets))
    if not choices:
        raise ParameterError("the finger order puts two different nets on one shared diffusion strip")
    choices.sort(key=lambda choice: -choice[0])
    return choices[0][1]


def _other(role):
    return "drain" if role == "source" else "source"


def _strip_net(fingers, finger, side, role, members, bulk, dummies):
    key = fingers[finger]
    if key != DUMMY:
        return getattr(members[key], role)
    count = len(fingers)
    outward = finger < dummies and side == "left" or finger >= count - dummies and side == "right"
    neighbour = finger - 1 if side == "left" else finger + 1
    if outward or not 0 <= neighbour < count or fingers[neighbour] == DUMMY:
        return bulk
    return None


def draw_row(layout, name, kit, kind, width, length, fingers, members, bulk,
             levels, strap_order, dummies):
    """One row of fingers from a single kit PCell, with its gate heads, buses and straps.

    fingers: member key or DUMMY for each finger, left to right.
    levels: gate net -> (top level, bottom level); 0 is next to the active, 1 beyond it.
    strap_order: source and drain nets, one Metal2 track each, bottom to top.
    """
    check_size(kit, kind, width, length)
    check_count("fingers", len(fingers))
    rules = rules_of(kit)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)

    pcell = layout.create_cell(kind, "SG13_dev", {
        "w": um(width * len(fingers)), "l": um(length), "ng": str(len(fingers))})
    if pcell is None:
        raise ParameterError(f"kit {kit.name} has no {kind} PCell")
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

    strips, polys, active = _read_pcell(layout, pcell, kit, len(fingers))
    nets = assign_strips(fingers, members, bulk, dummies)

    heads = _draw_gates(canvas, rules, fingers, members, bulk, polys, active, levels)
    straps = _draw_straps(canvas, rules, strips, nets, bulk, active, strap_order, set(levels))
    bulk_links = _draw_dummy_ties(canvas, rules, strips, nets, bulk, fingers, heads["heads"], active)

    drawn = Drawn(cell=cell, kit=kit, kind=kind, bulk_links=bulk_links)
    for pins in heads["terminals"].values():
        drawn.pins.extend(pins)
    drawn.pins.extend(straps["terminals"].values())
    for link in bulk_links:
        drawn.add(bulk, "Metal1", link)
    drawn.info.update(
        strips=strips, strip_nets=nets, fingers=list(fingers), polys=polys, active=active,
        risers=heads["risers"], buses=heads["buses"], crossings=heads["crossings"], tracks=straps["tracks"],
        exit_top=heads["exit_top"], bulk=bulk)
    return drawn


def _read_pcell(layout, pcell, kit, count):
    def merged(layer):
        return merged_boxes(pcell, kit, layer, key=lambda box: box.left)

    metal = merged("Metal1")
    polys = merged("GatPoly")
    active = merged("Activ")
    if len(metal) != count + 1 or len(polys) != count or len(active) != 1:
        raise ParameterError(
            f"the kit's PCell drew {len(metal)} strips and {len(polys)} fingers for {count} fingers")
    return metal, polys, active[0]


def _draw_gates(canvas, rules, fingers, members, bulk, polys, active, levels):
    """Poly heads at both finger ends, Metal1 buses over them and Metal3 risers joining the buses."""
    length = polys[0].width()
    head = max(rules.cont + 2 * rules.poly_cont_enclosure, length)
    step = head + max(rules.m1_space, rules.poly_space)
    near_top = active.top + rules.poly_endcap
    near_bottom = active.bottom - rules.poly_endcap - head

    # a gate length of an odd number of grid steps puts a finger's centre between grid points
    def centre_of(finger):
        centre = polys[finger].center().x
        return centre - centre % rules.grid

    def head_box(finger, side, level):
        centre = centre_of(finger)
        bottom = near_top + level * step if side == "top" else near_bottom - level * step
        return db.Box(centre - head // 2, bottom, centre + head // 2, bottom + head)

    active_fingers = [index for index, key in enumerate(fingers) if key != DUMMY]
    span_left = centre_of(active_fingers[0]) - head // 2
    span_right = centre_of(active_fingers[-1]) + head // 2

    head_boxes = {}
    for index, key in enumerate(fingers):
        net = bulk if key == DUMMY else members[key].gate
        for side_index, side in enumerate(("top", "bottom")):
            level = 0 if key == DUMMY else levels[net][side_index]
            box = head_box(index, side, level)
            poly = polys[index]
            if side == "top":
                canvas.box("GatPoly", poly.left, poly.top, poly.right, box.bottom)
            else:
                canvas.box("GatPoly", poly.left, box.top, poly.right, poly.bottom)
            canvas.box("GatPoly", box.left, box.bottom, box.right, box.top)
            centre = box.center()
            half = rules.cont // 2
            canvas.box("Cont", centre.x - half, centre.y - half, centre.x + half, centre.y + half)
            if key == DUMMY:
                canvas.box("Metal1", box.left, box.bottom, box.right, box.top)
            head_boxes[(index, side)] = box

    buses = {}
    for net, (top_level, bottom_level) in levels.items():
        for side, level in (("top", top_level), ("bottom", bottom_level)):
            row = head_box(active_fingers[0], side, level)
            bus = canvas.box("Metal1", span_left, row.bottom, span_right, row.top)
            buses.setdefault(net, []).append(bus)

    # risers over runs of each net's own fingers join its top and bottom buses
    used_levels = [level for pair in levels.values() for level in pair]
    highest = max(used_levels)
    riser_bottom = head_box(active_fingers[0], "bottom", highest).center().y - rules.via // 2 - rules.metal_endcap
    riser_top = head_box(active_fingers[0], "top", highest).center().y + rules.via // 2 + rules.metal_endcap
    pitch = polys[1].center().x - polys[0].center().x if len(polys) > 1 else head + rules.metal_space
    pad_height = snap_up(max(rules.metal_width, rules.via + 2 * rules.metal_enclosure), rules.grid)
    spine = snap_up(rules.via + 2 * rules.metal_endcap, 2 * rules.grid)

    # every riser of every gate gets the same via columns: the most that the narrowest riser holds
    planned = []
    for net in levels:
        for run in riser_runs(fingers, members, net):
            # risers of neighbouring runs keep the wide-metal space, as they run in parallel
            left = snap_up(polys[run[0]].center().x - pitch // 2 + rules.metal_wide_space // 2, rules.grid)
            right = centre_of(run[-1]) + pitch // 2 - rules.metal_wide_space // 2
            right -= right % rules.grid
            left, right = _at_least(left, right, spine, rules.grid)
            count = via_count(right - left - 2 * rules.metal_endcap, rules.via, rules.via_space)
            planned.append((net, left, right, count))
    least = min(count for *_, count in planned)

    risers = {}
    terminals = {}
    crossings = {}
    for net, left, right, _ in planned:
        # a narrow spine over the active, widened to a landing where it meets a bus
        middle = (left + right) // 2
        middle -= middle % rules.grid
        columns = centred(middle, least, rules.via + rules.via_space)
        riser = canvas.box("Metal3", middle - spine // 2, riser_bottom, middle + spine // 2, riser_top)
        risers.setdefault(net, []).append(riser)
        span = columns[-1] - columns[0] + rules.via + 2 * rules.metal_endcap
        pad_length = snap_up(max(span, rules.metal_area / pad_height), 2 * rules.grid)
        landing = snap_up(max(span, spine), 2 * rules.grid)
        centre = (columns[0] + columns[-1]) // 2
        for bus in buses[net]:
            y = _pad_centre(bus, active, pad_height, rules)
            half = rules.via // 2
            half_via2 = rules.via2 // 2
            for x in columns:
                canvas.box("Via1", x - half, y - half, x + half, y + half)
                canvas.box("Via2", x - half_via2, y - half_via2, x + half_via2, y + half_via2)
            canvas.box("Metal2", centre - pad_length // 2, y - pad_height // 2,
                       centre + pad_length // 2, y + pad_height // 2)
            land = canvas.box("Metal3", centre - landing // 2, y - pad_height // 2,
                              centre + landing // 2, y + pad_height // 2)
            crossings.setdefault(net, []).append(
                {"riser": riser, "bus": bus, "landing": land, "vias": len(columns), "y": y})
    for net in levels:
        terminals[net] = [Terminal(net, "Metal3", riser) for riser in risers[net]]
    return {"terminals": terminals, "buses": buses, "risers": risers, "heads": head_boxes,
            "exit_top": riser_top, "crossings": crossings}


def _pad_centre(bus, active, pad_height, rules):
    """Height of a bus's vias and Metal2 pad: the bus centre, moved away from the active where
    the pad would come closer than the wide-metal space to the straps over it."""
    y = bus.center().y
    if bus.bottom >= active.top:
        y = max(y, active.top + rules.metal_wide_space + pad_height // 2)
        if y + rules.via // 2 + rules.via_m1_enclosure > bus.top:
            raise ParameterError("a gate bus is too narrow to hold its vias clear of the straps")
    else:
        y = min(y, active.bottom - rules.metal_wide_space - pad_height // 2)
        if y - rules.via // 2 - rules.via_m1_enclosure < bus.bottom:
            raise ParameterError("a gate bus is too narrow to hold its vias clear of the straps")
    return y


def riser_runs(fingers, members, net):
    """Fingers under the two risers of a gate net: its widest run of own fingers left of
    the row's centre and the mirror image of that run.

    A run that straddles the centre offers its left half. Between runs of equal width the
    outer one is taken.
    """
    own = [index for index, key in enumerate(fingers) if key != DUMMY and members[key].gate == net]
    runs = []
    for index in own:
        if runs and runs[-1][-1] == index - 1:
            runs[-1].append(index)
        else:
            runs.append([index])
    centre = (len(fingers) - 1) / 2
    candidates = []
    for run in runs:
        if run[-1] < centre:
            candidates.append(run)
        elif run[0] < centre:
            candidates.append([index for index in run if index < centre])
    if not candidates:
        return [runs[0]]
    best = max(candidates, key=lambda run: (len(run), -run[0]))
    mirror = [len(fingers) - 1 - index for index in reversed(best)]
    if any(index not in own for index in mirror):
        raise ParameterError(f"the fingers of gate {net} are not placed symmetrically about the row's centre")
    return [best, mirror]


def via_count(span, via, space):
    """How many vias of one row fit in `span`, at least one."""
    return max(1, (span - via) // (via + space) + 1)


def _at_least(left, right, width, grid):
    """A span widened about its middle to at least `width`."""
    if right - left >= width:
        return left, right
    middle = (left + right) // 2
    middle -= middle % grid
    half = snap_up(width, 2 * grid) // 2
    return middle - half, middle + half


def _draw_straps(canvas, rules, strips, nets, bulk, active, strap_order, gate_nets):
    """Metal2 tracks across the fingers over the active, one for each source or drain net."""
    strap_nets = [net for net in strap_order if net in nets]
    missing = sorted({net for net in nets if net != bulk} - set(strap_nets))
    if missing:
        raise ParameterError(f"no strap track is given for {', '.join(missing)}")
    count = len(strap_nets)
    height = active.height()
    # tracks wider than Mn_e_w that run in parallel keep the wide-metal space
    space = rules.metal_space
    if (height - (count - 1) * space) // count > rules.metal_wide_width:
        space = rules.metal_wide_space
    track = (height - (count - 1) * space) // count
    track -= track % rules.grid
    via_inset = rules.via_m1_endcap
    least = rules.via + via_inset + rules.metal_enclosure
    if track < least:
        need = (count * least + (count - 1) * space) / 1000
        raise ParameterError(
            f"finger width {height / 1000} um cannot hold {count} Metal2 straps; it must be at least {need} um")

    # strip Metal1 widened so that a via fits inside it
    strip_width = rules.via + 2 * rules.via_m1_enclosure
    for strip in strips:
        x = strip.center().x
        canvas.box("Metal1", x - strip_width // 2, active.bottom, x + strip_width // 2, active.top)

    # a source on the bulk net is strapped like any other; bulk strips of dummies alone are not
    signal = [index for index, net in enumerate(nets) if net in strap_nets]
    left = strips[signal[0]].center().x - rules.via // 2 - rules.metal_endcap
    right = strips[signal[-1]].center().x + rules.via // 2 + rules.metal_endcap
    left -= left % rules.grid
    right = snap_up(right, rules.grid)

    terminals = {}
    tracks = {}
    pitch = rules.via + rules.via_space

    def via_rows(bottom, top):
        low = max(bottom + rules.metal_enclosure, active.bottom + via_inset)
        high = min(top - rules.metal_enclosure, active.top - via_inset)
        return max(1, (high - low + rules.via_space) // pitch), low, high

    for position, net in enumerate(strap_nets):
        bottom = active.bottom + position * (track + space)
        top = bottom + track
        # an outer track of a source or drain gives up room that holds no via row, up to
        # STRAP_INSET, which moves it away from the gate pads beside the active
        count_vias, low, high = via_rows(bottom, top)
        if net not in gate_nets and position in (0, count - 1):
            slack = high - low + rules.via_space - count_vias * pitch
            inset = max(0, min(STRAP_INSET, slack))
            inset -= inset % rules.grid
            if position == 0:
                bottom += inset
            else:
                top -= inset
        bar = canvas.box("Metal2", left, bottom, right, top)
        terminals[net] = Terminal(net, "Metal2", bar)
        count_vias, low, high = via_rows(bottom, top)
        used = count_vias * pitch - rules.via_space
        start = low + ((high - low - used) // 2 // rules.grid) * rules.grid
        vias = 0
        for index in signal:
            if nets[index] != net:
                continue
            x = strips[index].center().x
            for row in range(count_vias):
                y = start + row * pitch
                canvas.box("Via1", x - rules.via // 2, y, x + rules.via // 2, y + rules.via)
                vias += 1
        tracks[net] = {"bar": bar, "vias": vias}
    return {"terminals": terminals, "tracks": tracks}


def _draw_dummy_ties(canvas, rules, strips, nets, bulk, fingers, heads, active):
    """Each bulk strip is joined on Metal1 to the gate heads of the dummies beside it."""
    half = (rules.via + 2 * rules.via_m1_enclosure) // 2
    links = []
    for index, net in enumerate(nets):
        if net != bulk:
            continue
        x = strips[index].center().x
        neighbours = [finger for finger in (index - 1, index) if 0 <= finger < len(fingers) and fingers[finger] == DUMMY]
        if not neighbours:
            continue
        top = heads[(neighbours[0], "top")]
        bottom = heads[(neighbours[0], "bottom")]
        canvas.box("Metal1", x - half, bottom.bottom, x + half, top.top)
        for finger in neighbours:
            for side in ("top", "bottom"):
                box = heads[(finger, side)]
                canvas.box("Metal1", min(x, box.left), box.bottom, max(x, box.right), box.top)
        links.append(db.Box(x - half, active.bottom, x + half, active.top))
    return links
