from .geometry import check_count, check_kind
from .kit import load
from .row import DUMMY, Member, draw_row


def device(layout, kind="nmos", width=2.0, length=0.13, fingers=10, dummies=True,
           name=None, kit="ihp-sg13g2", nets=("G", "S", "D", "B")):
    """One sg13_lv_nmos or sg13_lv_pmos of `fingers` fingers of `width` um each.

    Gate heads at both finger ends are joined by Metal1 buses and Metal3 risers;
    source and drain are strapped on Metal2 across the fingers. With dummies, one
    dummy finger at each end has its gate and outer diffusion tied to the bulk net.
    """
    kit = load(kit)
    check_kind(kind)
    check_count("fingers", fingers)
    gate, source, drain, bulk = nets
    order = [DUMMY] * bool(dummies) + ["M"] * fingers + [DUMMY] * bool(dummies)
    name = name or f"{kind}_w{width:g}_l{length:g}_nf{fingers}".replace(".", "p")
    return draw_row(
        layout, name, kit, kind, width, length, order,
        members={"M": Member(gate=gate, source=source, drain=drain)},
        bulk=bulk, levels={gate: (0, 0)}, strap_order=[source, drain],
        dummies=int(bool(dummies)))
