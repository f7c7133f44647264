from .geometry import Canvas, centred, check_count, check_kind
from .kit import ParameterError, load
from .ring import enclose
from .row import DUMMY, Member, draw_row
from .rules import rules_of


def mirror_order(unit, ratio, ref_units):
    """Finger keys of a mirror row without dummies: output, reference in the centre, output."""
    check_count("unit", unit)
    check_count("ratio", ratio)
    check_count("ref_units", ref_units)
    if unit % 2:
        others = " or ".join(str(count) for count in (unit - 1, unit + 1) if count >= 2)
        raise ParameterError(
            f"a unit of {unit} fingers puts a reference drain and an output drain on one shared strip; "
            f"the unit must be an even number of fingers, such as {others}")
    outputs = ratio * ref_units
    if outputs % 2:
        ratios = " or ".join(str(count) for count in (ratio - 1, ratio + 1) if count >= 1)
        references = " or ".join(str(count) for count in (ref_units - 1, ref_units + 1) if count >= 1)
        raise ParameterError(
            f"ratio {ratio} with {ref_units} reference units gives {outputs} output units, which do not "
            f"split equally on both sides of the reference; ratio {ratios}, or {references} reference units, would")
    side = ["O"] * (outputs // 2 * unit)
    return side + ["R"] * (ref_units * unit) + side


def mirror(layout, kind="nmos", width=2.0, length=0.5, unit=2, ratio=4, ref_units=1, dummies=True,
           name=None, kit="ihp-sg13g2", nets=("IN", "OUT", "S", "B"), ring=True):
    """A current mirror of ratio 1:`ratio` in one row of `unit`-finger units.

    The diode-connected reference of `ref_units` units sits in the centre and the
    output units are split equally on both sides. The gate risers are joined to the
    reference drain track by a Metal3 bar over that track and an array of Via2.
    """
    kit = load(kit)
    check_kind(kind)
    order = mirror_order(unit, ratio, ref_units)
    reference, output, source, bulk = nets
    order = [DUMMY] * bool(dummies) + order + [DUMMY] * bool(dummies)
    name = name or f"{kind}_mirror_w{width:g}_l{length:g}_u{unit}_r{ratio}".replace(".", "p")
    row = draw_row(
        layout, f"{name}_row" if ring else name, kit, kind, width, length, order,
        members={"R": Member(reference, source, reference), "O": Member(reference, source, output)},
        bulk=bulk, levels={reference: (0, 0)}, strap_order=[output, source, reference],
        dummies=int(bool(dummies)))
    row.info["tie"] = _draw_tie(layout, row, kit, reference)
    if not ring:
        return row
    return enclose(layout, row, name, kit=kit)


def _draw_tie(layout, row, kit, net):
    """Metal3 bar over the net's drain track from riser to riser, joined to the track by an array of Via2."""
    canvas = Canvas(layout, row.cell, kit)
    rules = rules_of(kit)
    grid = rules.grid
    via = rules.via2
    space = rules.via2_space
    enclosure = rules.metal_enclosure
    risers = row.info["risers"][net]
    track = row.info["tracks"][net]["bar"]
    left = min(riser.left for riser in risers)
    right = max(riser.right for riser in risers)
    bar = canvas.box("Metal3", left, track.bottom, right, track.top)

    # rows across the track, columns from riser centre to riser centre
    rows = _centres(track.bottom + enclosure + via // 2, track.top - enclosure - via // 2, via + space, grid)
    first = min(riser.center().x for riser in risers)
    last = max(riser.center().x for riser in risers)
    columns = _centres(first, last, via + space, grid)
    if len(rows) > rules.via2_wide_count and len(columns) > rules.via2_wide_count:
        columns = _centres(first, last, via + rules.via2_wide_space, grid)
    vias = []
    for y in rows:
        for x in columns:
            vias.append(canvas.box("Via2", x - via // 2, y - via // 2, x + via // 2, y + via // 2))
    return {"bar": bar, "vias": vias, "rows": len(rows), "columns": len(columns)}


def _centres(low, high, pitch, grid):
    """Centres of as many vias at the given pitch as fit between low and high, about their middle."""
    pitch += -pitch % (2 * grid)
    count = max(0, high - low - 2 * grid) // pitch + 1
    middle = (low + high) // 2
    middle -= middle % grid
    return centred(middle, count, pitch)
