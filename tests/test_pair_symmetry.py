import klayout.db as db
import pytest

from slatik.layout.kit import ParameterError, load
from slatik.layout.pair import balanced, balancing_counts, pair
from tests.figures import ROOT, load_module
from tests.nets import mirrored, trace


def count(region):
    return region.merged().count()


def length(region):
    """Total length of bars on one layer, as area over the common width."""
    return sum(polygon.bbox().width() * polygon.bbox().height() for polygon in region.merged().each())


@pytest.fixture(params=[("nmos", 12, 2), ("pmos", 12, 2), ("nmos", 8, 2)], ids=lambda p: f"{p[0]}-{p[1]}x{p[2]}")
def drawn(layout, request):
    kind, fingers, unit = request.param
    return pair(layout, kind, 2.0, 0.13, fingers, unit=unit, name="dut")


def test_gates_alike(drawn):
    kit = load()
    gate_a = trace(drawn.cell, kit, "Metal3", drawn.terminal("GA").box)
    gate_b = trace(drawn.cell, kit, "Metal3", drawn.terminal("GB").box)
    assert count(gate_a["Cont"]) > 0
    for layer in ("Cont", "Via1", "Via2"):
        assert count(gate_a[layer]) == count(gate_b[layer]), layer
    for layer in ("Metal1", "Metal2", "Metal3", "GatPoly"):
        assert length(gate_a[layer]) == length(gate_b[layer]), layer
    # no gate reaches a source or drain strap
    assert gate_a["Metal2"].interacting(gate_b["Metal2"]).is_empty()


def test_gate_exits_equal(drawn):
    exits = {gate: [pin.box for pin in drawn.terminals_of(gate)] for gate in ("GA", "GB")}
    heights = {gate: sorted(box.height() for box in boxes) for gate, boxes in exits.items()}
    assert heights["GA"] == heights["GB"]
    tops = {box.top for boxes in exits.values() for box in boxes}
    assert len(tops) == 1


def test_each_gate_mirror_symmetric(drawn):
    kit = load()
    axis = drawn.info["active"].center().x
    for gate in ("GA", "GB"):
        net = trace(drawn.cell, kit, "Metal3", drawn.terminal(gate).box)
        for layer in ("GatPoly", "Cont", "Metal1", "Via1", "Metal3"):
            assert (mirrored(net[layer], axis) ^ net[layer]).is_empty(), (gate, layer)


def test_source_strap_mirror_symmetric(drawn):
    kit = load()
    axis = drawn.info["active"].center().x
    source = trace(drawn.cell, kit, "Metal2", drawn.terminal("S").box)
    for layer in ("Metal2", "Via1", "Metal1"):
        assert not source[layer].is_empty()
        assert (mirrored(source[layer], axis) ^ source[layer]).is_empty(), layer


def test_source_vias_split_evenly(drawn):
    """Source vias beside A fingers and beside B fingers come in equal numbers."""
    kit = load()
    source = trace(drawn.cell, kit, "Metal2", drawn.terminal("S").box)
    polys = drawn.info["polys"]
    fingers = drawn.info["fingers"]
    sides = {"A": 0, "B": 0}
    for via in source["Via1"].each():
        x = via.bbox().center().x
        for index, poly in enumerate(polys):
            if abs(poly.center().x - x) < 600 and fingers[index] in sides:
                sides[fingers[index]] += 1
    assert sides["A"] == sides["B"] > 0


def test_drain_straps_same_length(drawn):
    widths = {net: drawn.terminal(net, "Metal2").box.width() for net in ("DA", "DB", "S")}
    assert widths["DA"] == widths["DB"] == widths["S"]


def test_drain_vias_even_units(layout):
    drawn = pair(layout, "nmos", 2.0, 0.13, 8, unit=2, name="even")
    tracks = drawn.info["tracks"]
    assert tracks["DA"]["vias"] == tracks["DB"]["vias"]


def test_drain_vias_single_finger_units(layout):
    """With one-finger units, asked for explicitly, the two outer strips are A's drain: one strip more than B."""
    drawn = pair(layout, "nmos", 2.0, 0.13, 10, unit=1, name="odd", unbalanced=True)
    nets = drawn.info["strip_nets"]
    assert nets.count("DA") == nets.count("DB") + 1


@pytest.mark.parametrize("fingers, unit, message", [
    (10, 1, "A's drain 6 strips and B's 5, and the dummies sit beside a drain; "
            "8 fingers in units of 2, 12 fingers in units of 2, 8 fingers in units of 4 balance it"),
    (12, 1, "A's drain 7 strips and B's 6, and the dummies sit beside a drain; "
            "12 fingers in units of 2, 12 fingers in units of 6, 8 fingers in units of 2 balance it"),
])
def test_unbalanced_order_refused(layout, fingers, unit, message):
    with pytest.raises(ParameterError, match=message):
        pair(layout, "nmos", 2.0, 0.13, fingers, unit=unit, name="refused")


def test_named_counts_balance():
    for fingers, unit in balancing_counts(10, 1):
        assert balanced(fingers, unit)
    assert not balanced(10, 1) and not balanced(12, 3)


def test_unbalanced_without_dummies_refused(layout):
    with pytest.raises(ParameterError, match="give A's drain 6 strips and B's 5;"):
        pair(layout, "nmos", 2.0, 0.13, 10, unit=1, dummies=False, name="bare")


def drain_shapes(drawn):
    """Drawn diffusion of each drain net: the active outside the gate poly, strip by strip."""
    kit = load()
    layout = drawn.cell.layout()
    region = {}
    for layer in ("Activ", "GatPoly"):
        region[layer] = db.Region(drawn.cell.begin_shapes_rec(layout.find_layer(*kit.layer(layer))))
    gates = region["GatPoly"] & region["Activ"]
    strips = sorted((region["Activ"] - gates).merged().each(), key=lambda polygon: polygon.bbox().left)
    active = drawn.info["active"]
    strips = [polygon for polygon in strips if polygon.bbox().inside(active)]
    nets = drawn.info["strip_nets"]
    assert len(strips) == len(nets)
    found = {}
    for polygon, net in zip(strips, nets):
        area, perimeter = found.get(net, (0, 0))
        found[net] = (area + polygon.area(), perimeter + polygon.perimeter())
    return found


def test_catalogue_drains_equal(layout):
    drawn, _ = load_module(ROOT / "layout" / "catalogue.py").CELLS["nmos_pair"](layout)
    found = drain_shapes(drawn)
    assert drawn.info["strip_nets"].count("DA") == drawn.info["strip_nets"].count("DB") == 6
    assert found["DA"] == found["DB"]
    # the dummies' inner strips are sources
    nets = drawn.info["strip_nets"]
    assert nets[1] == nets[-2] == "S"


def test_unbalanced_drains_differ(layout):
    found = drain_shapes(pair(layout, "nmos", 2.0, 0.13, 10, unit=1, name="odd", unbalanced=True))
    assert found["DA"][0] > found["DB"][0] and found["DA"][1] > found["DB"][1]
