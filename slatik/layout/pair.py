from .geometry import Canvas, Terminal, check_count, check_kind, nm
from .kit import ParameterError, load
from .ring import enclose
from .row import DUMMY, Member, assign_strips, draw_row


def abba(units):
    """Common-centroid order of 2 x units units: ABBA repeated."""
    if units % 2:
        raise ParameterError(
            f"an ABBA pair needs an even number of units in each half, not {units}")
    return ["A", "B", "B", "A"] * (units // 2)


def pair_order(fingers, unit, dummies=True):
    """Finger keys of a pair row: ABBA repeated in units of `unit` fingers, a dummy at each end."""
    check_count("fingers", fingers)
    check_count("unit", unit)
    if fingers % unit:
        raise ParameterError(f"{fingers} fingers do not split into units of {unit}")
    order = [finger for letter in abba(fingers // unit) for finger in [letter] * unit]
    return [DUMMY] * bool(dummies) + order + [DUMMY] * bool(dummies)


def drain_balance(fingers, unit, dummies=True):
    """Diffusion strips of A's and B's drains, and whether the strips beside the dummies are sources."""
    order = pair_order(fingers, unit, dummies)
    members = {"A": Member("GA", "S", "DA"), "B": Member("GB", "S", "DB")}
    count = int(bool(dummies))
    nets = assign_strips(order, members, "bulk", count)
    ends = {nets[count], nets[len(order) - count]}
    return nets.count("DA"), nets.count("DB"), ends == {"S"}


def balanced(fingers, unit, dummies=True):
    """True where both drains hold equal strips and, with dummies, the dummies sit on the source."""
    try:
        strips_a, strips_b, on_source = drain_balance(fingers, unit, dummies)
    except ParameterError:
        return False
    return strips_a == strips_b and (on_source or not dummies)


def balancing_counts(fingers, unit, dummies=True, shown=3):
    """Nearby (fingers, unit) pairs that balance the drains, nearest first."""
    found = []
    for count in range(max(2, fingers - 6), fingers + 7):
        for size in range(1, count // 2 + 1):
            if count % size == 0 and (count // size) % 2 == 0 and balanced(count, size, dummies):
                found.append((abs(count - fingers), abs(size - unit), count, size))
    return [(count, size) for _, _, count, size in sorted(found)[:shown]]


def pair(layout, kind="nmos", width=2.0, length=0.13, fingers=12, unit=2, dummies=True,
         name=None, kit="ihp-sg13g2", nets=("GA", "GB", "DA", "DB", "S", "B"),
         ring=True, exit_length=0.0, unbalanced=False):
    """Two matched devices A and B of `fingers` fingers each, interdigitated ABBA in units of `unit` fingers.

    Each gate has a near bus at one end of its fingers and a far bus at the other,
    A near at the top and B near at the bottom, so both see the same gate feed.
    The source strap runs in the middle between the two drain straps. An order whose
    drains hold different numbers of strips, or whose dummies sit beside a drain, is
    refused unless `unbalanced` is set.
    """
    kit = load(kit)
    check_kind(kind)
    order = pair_order(fingers, unit, dummies)
    if not unbalanced and not balanced(fingers, unit, dummies):
        strips_a, strips_b, on_source = drain_balance(fingers, unit, dummies)
        counts = ", ".join(f"{count} fingers in units of {size}" for count, size in
                           balancing_counts(fingers, unit, dummies))
        beside = "" if on_source or not dummies else ", and the dummies sit beside a drain"
        raise ParameterError(
            f"{fingers} fingers in units of {unit} give A's drain {strips_a} strips and B's {strips_b}{beside}; "
            f"{counts} balance it, or pass unbalanced=True")
    gate_a, gate_b, drain_a, drain_b, source, bulk = nets
    name = name or f"{kind}_pair_w{width:g}_l{length:g}_nf{fingers}".replace(".", "p")
    row = draw_row(
        layout, f"{name}_row" if ring else name, kit, kind, width, length, order,
        members={"A": Member(gate_a, source, drain_a), "B": Member(gate_b, source, drain_b)},
        bulk=bulk, levels={gate_a: (0, 1), gate_b: (1, 0)},
        strap_order=[drain_a, source, drain_b], dummies=int(bool(dummies)))
    if not ring:
        return row

    drawn = enclose(layout, row, name, kit=kit)
    canvas = Canvas(layout, drawn.cell, kit)
    top = drawn.ring.outer.top + nm(exit_length)
    for gate in (gate_a, gate_b):
        exits = []
        for riser in row.terminals_of(gate, "Metal3"):
            box = riser.box
            exits.append(canvas.box("Metal3", box.left, box.top, box.right, top))
        drawn.replace(gate, [Terminal(gate, "Metal3", box) for box in exits])
        drawn.info.setdefault("exits", {})[gate] = exits
    return drawn
