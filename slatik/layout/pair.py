from .geometry import Canvas, Terminal, check_count, check_kind, nm
from .kit import ParameterError, load
from .ring import enclose
from .row import DUMMY, Member, draw_row


def abba(units):
    """Common-centroid order of 2 x units units: ABBA repeated."""
    if units % 2:
        raise ParameterError(
            f"an ABBA pair needs an even number of units in each half, not {units}")
    return ["A", "B", "B", "A"] * (units // 2)


def pair(layout, kind="nmos", width=2.0, length=0.13, fingers=10, unit=1, dummies=True,
         name=None, kit="ihp-sg13g2", nets=("GA", "GB", "DA", "DB", "S", "B"),
         ring=True, exit_length=0.5):
    """Two matched devices A and B of `fingers` fingers each, interdigitated ABBA in units of `unit` fingers.

    Each gate has a near bus at one end of its fingers and a far bus at the other,
    A near at the top and B near at the bottom, so both see the same gate feed.
    The source strap runs in the middle between the two drain straps.
    """
    kit = load(kit)
    check_kind(kind)
    check_count("fingers", fingers)
    check_count("unit", unit)
    if fingers % unit:
        raise ParameterError(f"{fingers} fingers do not split into units of {unit}")
    gate_a, gate_b, drain_a, drain_b, source, bulk = nets
    order = [finger for letter in abba(fingers // unit) for finger in [letter] * unit]
    order = [DUMMY] * bool(dummies) + order + [DUMMY] * bool(dummies)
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
    top = drawn.info["ring"]["outer"].top + nm(exit_length)
    for gate in (gate_a, gate_b):
        exits = []
        for riser in row.info["risers"][gate]:
            exits.append(canvas.box("Metal3", riser.left, riser.top, riser.right, top))
        first = row.info["risers"][gate][0]
        drawn.terminals[gate] = Terminal("Metal3", first + exits[0])
        drawn.info.setdefault("exits", {})[gate] = exits
    return drawn
