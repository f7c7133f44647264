"""Typed terminals, rings and outlines of every primitive."""
import klayout.db as db
import pytest

from slatik.layout.capacitor import capacitor
from slatik.layout.device import device
from slatik.layout.geometry import Terminal
from slatik.layout.kit import load
from slatik.layout.mirror import mirror
from slatik.layout.pair import pair
from slatik.layout.resistor import resistor_array
from slatik.layout.ring import enclose, guard_ring
from tests.figures import ROOT, load_module, new_layout
from tests.nets import flat_regions

CATALOGUE = load_module(ROOT / "layout" / "catalogue.py")
OPENING = db.Box(0, 0, 4000, 3000)
BARE = ("listed miss: without dummies and without a ring the bulk net has no metal in the cell, so no pin; "
        "the block around it must tie the substrate or well")

# name: builder, the nets of its ports, the MOS kind of an enclosed row
FLAVOURS = {
    "device-nmos": (lambda layout: device(layout, "nmos", 2.0, 0.13, 4, name="dut"), "G S D B", None),
    "device-pmos-bare": (lambda layout: device(layout, "pmos", 1.0, 0.13, 3, dummies=False, name="dut"),
                         "G S D B", None),
    "device-nmos-enclosed": (lambda layout: enclose(layout, device(layout, "nmos", 2.0, 0.13, 4, name="row"), "dut"),
                             "G S D B", "nmos"),
    "device-pmos-enclosed": (lambda layout: enclose(layout, device(layout, "pmos", 2.0, 0.13, 6, name="row"), "dut"),
                             "G S D B", "pmos"),
    "pair-nmos": (lambda layout: pair(layout, "nmos", 2.0, 0.13, 8, name="dut"), "GA GB DA DB S B", "nmos"),
    "pair-pmos": (lambda layout: pair(layout, "pmos", 2.0, 0.13, 12, name="dut", exit_length=1.0),
                  "GA GB DA DB S B", "pmos"),
    "pair-nmos-bare": (lambda layout: pair(layout, "nmos", 2.0, 0.13, 8, name="dut", ring=False),
                       "GA GB DA DB S B", None),
    "mirror-nmos": (lambda layout: mirror(layout, "nmos", 2.0, 0.5, name="dut"), "IN OUT S B", "nmos"),
    "mirror-pmos": (lambda layout: mirror(layout, "pmos", 3.0, 0.5, ratio=2, name="dut"), "IN OUT S B", "pmos"),
    "mirror-nmos-bare": (lambda layout: mirror(layout, "nmos", 2.0, 0.5, name="dut", ring=False),
                         "IN OUT S B", None),
    "resistor-series": (lambda layout: resistor_array(layout, 1.0, 2.0, 5, "series", name="dut"), "A B VSS", None),
    "resistor-parallel-bare": (lambda layout: resistor_array(layout, 1.0, 2.0, 4, "parallel", name="dut", ring=False),
                               "A B VSS", None),
    "resistor-ladder": (lambda layout: resistor_array(layout, 1.0, 2.0, 3, "ladder", name="dut"),
                        "T0 T1 T2 T3 VSS", None),
    "resistor-ladder-no-dummies": (
        lambda layout: resistor_array(layout, 1.0, 2.0, 3, "ladder", name="dut", ring=False, dummies=False),
        "T0 T1 T2 T3 VSS", None),
    "capacitor": (lambda layout: capacitor(layout, capacitance=2.0, name="dut"), "TOP BOTTOM", None),
    "ring-ptap": (lambda layout: guard_ring(layout, "ptap", OPENING, name="dut"), "VSS", None),
    "ring-ntap": (lambda layout: guard_ring(layout, "ntap", OPENING, net="VDDA", name="dut"), "VDDA", None),
}
UNREACHED = {"device-pmos-bare", "resistor-ladder-no-dummies"}


def drawn_of(layout, name):
    """A flavour or catalogue cell drawn, with its port nets."""
    if name in FLAVOURS:
        build, ports, _ = FLAVOURS[name]
        return build(layout), ports.split()
    return CATALOGUE.CELLS[name](layout)


def covered(cell, pin):
    """True where the pin's box lies wholly on shapes of its layer in the cell."""
    region = flat_regions(cell, load(), [pin.layer])[pin.layer].merged()
    return (db.Region(pin.box) - region).is_empty()


EVERY = list(FLAVOURS) + list(CATALOGUE.CELLS)


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=BARE)) if name in UNREACHED else name
    for name in EVERY])
def test_every_port_has_a_pin(layout, name):
    drawn, ports = drawn_of(layout, name)
    assert [net for net in ports if not any(pin.net == net for pin in drawn.pins)] == []


@pytest.mark.parametrize("name", EVERY)
def test_pins_lie_on_their_metal(layout, name):
    drawn, _ = drawn_of(layout, name)
    assert drawn.pins
    for pin in drawn.pins:
        assert pin.layer.startswith(("Metal", "TopMetal")), pin
        assert covered(drawn.cell, pin), pin


@pytest.mark.parametrize("grow, layer", [(5, "Metal2"), (0, "Metal3"), (0, "Metal1")])
def test_pin_off_its_metal_is_found(layout, grow, layer):
    drawn, _ = drawn_of(layout, "device-nmos")
    pin = drawn.terminal("S")
    assert not covered(drawn.cell, Terminal("S", layer, pin.box.enlarged(grow, 0)))


@pytest.mark.parametrize("name", EVERY)
def test_pins_are_of_drawn_nets(layout, name):
    drawn, ports = drawn_of(layout, name)
    assert set(drawn.nets()) <= set(ports)


@pytest.mark.parametrize("name", ["device-nmos", "device-pmos-bare", "device-nmos-enclosed", "nmos_device"])
def test_device_gate_has_two_risers(layout, name):
    drawn, _ = drawn_of(layout, name)
    active = drawn.info["active"]
    risers = drawn.terminals_of("G")
    assert len(risers) == 2
    assert {pin.layer for pin in risers} == {"Metal3"}
    for pin in risers:
        assert pin.box.bottom < active.bottom and pin.box.top > active.top
    left, right = sorted((pin.box for pin in risers), key=lambda box: box.left)
    assert left.left + right.right == 2 * active.center().x
    assert drawn.terminal("G") == risers[0]


ENCLOSED = [name for name, (_, _, kind) in FLAVOURS.items() if kind] + [
    name for name in CATALOGUE.CELLS if name.startswith(("nmos", "pmos"))]


@pytest.mark.parametrize("name", ENCLOSED)
def test_ring_of_enclosed_row(layout, name):
    drawn, ports = drawn_of(layout, name)
    kind = FLAVOURS[name][2] if name in FLAVOURS else name.split("_")[0]
    assert drawn.kind == kind
    assert drawn.ring.kind == {"nmos": "ptap", "pmos": "ntap"}[kind]
    assert drawn.ring.net == drawn.info["bulk"] and drawn.ring.net in ports
    assert drawn.ring.outer.inside(drawn.outline)
    assert drawn.info["active"].inside(drawn.ring.inner)
    sides = sorted(drawn.ring.sides().values(), key=str)
    assert sorted((pin.box for pin in drawn.terminals_of(drawn.ring.net, "Metal1")), key=str) == sides


@pytest.mark.parametrize("name", ["device-nmos", "pair-nmos-bare", "mirror-nmos-bare", "resistor-parallel-bare",
                                  "capacitor"])
def test_no_ring(layout, name):
    drawn, _ = drawn_of(layout, name)
    assert drawn.ring is None


@pytest.mark.parametrize("name", ["resistor-series", "ring-ptap", "ring-ntap", "rppd_ladder", "ntap_ring"])
def test_ring_of_passive_and_ring(layout, name):
    drawn, ports = drawn_of(layout, name)
    kind = "ntap" if "ntap" in name else "ptap"
    assert drawn.ring.kind == kind
    assert drawn.ring.net == ports[-1]
    assert drawn.ring.outer.inside(drawn.outline)


@pytest.mark.parametrize("name", ["device-nmos", "pair-pmos", "capacitor", "ptap_ring", "mim_cap"])
def test_unknown_net_names_the_cell(layout, name):
    drawn, _ = drawn_of(layout, name)
    with pytest.raises(KeyError, match=f"cell {drawn.cell.name} has no terminal NOPE"):
        drawn.terminal("NOPE")
    with pytest.raises(KeyError, match=f"cell {drawn.cell.name} has no terminal {drawn.nets()[0]} on Metal9"):
        drawn.terminals_of(drawn.nets()[0], "Metal9")


TRANSFORMS = {
    "r90": db.Trans(db.Trans.R90, 3000, -7000),
    "r180": db.Trans(db.Trans.R180, 0, 0),
    "m0": db.Trans(db.Trans.M0, -2500, 400),
    "m45": db.Trans(db.Trans.M45, 1000, 1000),
    "m135": db.Trans(db.Trans.M135, 0, 5000),
}


@pytest.mark.parametrize("trans", TRANSFORMS.values(), ids=TRANSFORMS.keys())
@pytest.mark.parametrize("name", ["pair-nmos", "mirror-pmos", "resistor-series", "capacitor"])
def test_transformed_as_placed(name, trans):
    layout = new_layout()
    drawn, _ = drawn_of(layout, name)
    top = layout.create_cell("placed")
    top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    for pin in drawn.pins:
        moved = pin.transformed(trans)
        assert (moved.net, moved.layer, moved.box) == (pin.net, pin.layer, pin.box.transformed(trans))
        assert covered(top, moved), moved
    if drawn.ring is not None:
        ring = drawn.ring.transformed(trans)
        assert (ring.kind, ring.net) == (drawn.ring.kind, drawn.ring.net)
        activ = flat_regions(top, load(), ["Activ"])["Activ"]
        placed = activ.interacting(db.Region(ring.sides()["bottom"])).merged()
        assert placed.bbox() == ring.outer
        assert list(placed.each())[0].holes() == 1
        assert db.Polygon(list(list(placed.each())[0].each_point_hole(0))).bbox() == ring.inner


def test_transformed_leaves_the_terminal():
    pin = Terminal("G", "Metal3", db.Box(0, 0, 290, 4000))
    moved = pin.transformed(db.Trans(db.Trans.R90, 100, 0))
    assert moved.box == db.Box(-3900, 0, 100, 290)
    assert pin.box == db.Box(0, 0, 290, 4000)


def test_replace_keeps_other_nets(layout):
    drawn, _ = drawn_of(layout, "device-nmos")
    others = [pin for pin in drawn.pins if pin.net != "G"]
    nets = drawn.nets()
    new = Terminal("G", "Metal3", db.Box(0, 0, 290, 290))
    drawn.replace("G", [new])
    assert [pin for pin in drawn.pins if pin.net != "G"] == others
    assert drawn.terminals_of("G") == [new]
    assert set(drawn.nets()) == set(nets)
    assert drawn.terminals["S"] == others[[pin.net for pin in others].index("S")]


def test_replace_with_nothing_removes_the_net(layout):
    drawn, _ = drawn_of(layout, "device-nmos")
    drawn.replace("D", [])
    assert "D" not in drawn.nets()
    with pytest.raises(KeyError, match="has no terminal D"):
        drawn.terminal("D")


def test_terminals_read_only(layout):
    drawn, _ = drawn_of(layout, "device-nmos")
    drawn.terminals["S"] = Terminal("S", "Metal1", db.Box(0, 0, 10, 10))
    assert drawn.terminal("S").layer == "Metal2"
