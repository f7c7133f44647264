import klayout.db as db
import pytest

from slatik.layout.kit import KitError, ParameterError, load
from slatik.layout.resistor import resistor_array
from slatik.layout.rules import rules_of
from tests.kits import SwappedKit
from tests.nets import trace


def build(layout, **overrides):
    return resistor_array(layout, **{"width": 1.0, "length": 2.0, "units": 4, "join": "ladder",
                                     "name": "dut", **overrides})


def units_reached(drawn, net):
    """Positions of the drawn units (dummies included) whose heads a net's trace touches, by head."""
    terminal = drawn.terminal(net)
    found = trace(drawn.cell, load(), terminal.layer, terminal.box)["GatPoly"]
    reached = {}
    for position, entry in enumerate(drawn.info["placed"]):
        for side in ("bottom", "top"):
            if not found.interacting(db.Region(entry[side])).is_empty():
                reached.setdefault(position, set()).add(side)
    return reached


@pytest.mark.parametrize("key", ["width", "length"])
def test_size_below_kit_minimum(layout, key):
    with pytest.raises(ParameterError, match="below the kit's minimum 0.5 um"):
        build(layout, **{key: 0.495})


@pytest.mark.parametrize("key", ["width", "length"])
def test_size_at_kit_minimum_is_drawn(layout, key):
    assert build(layout, **{key: 0.5}).cell.bbox().width() > 0


@pytest.mark.parametrize("key, value", [("width", 1.002), ("length", 2.0025)])
def test_size_off_grid(layout, key, value):
    with pytest.raises(ParameterError, match="off the kit's 5 nm grid"):
        build(layout, **{key: value})


def test_no_units(layout):
    with pytest.raises(ParameterError, match="units must be at least 1"):
        build(layout, units=0)


@pytest.mark.parametrize("join", ["series", "parallel", "ladder"])
def test_one_unit_is_drawn(layout, join):
    drawn = build(layout, units=1, join=join)
    assert len(drawn.info["active"]) == 1


@pytest.mark.parametrize("join", ["star", "Series", ""])
def test_unknown_join(layout, join):
    with pytest.raises(ParameterError, match="join must be one of series, parallel, ladder"):
        build(layout, join=join)


def test_unknown_kit(layout):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        build(layout, kit="nokit")


@pytest.mark.parametrize("join, nets", [("ladder", ["T0", "T1", "T2", "T3"]), ("series", ["A"]),
                                        ("parallel", ["A", "B", "C"])])
def test_wrong_number_of_nets(layout, join, nets):
    with pytest.raises(ParameterError, match="terminal nets, not"):
        build(layout, join=join, nets=nets)


def test_repeated_net(layout):
    with pytest.raises(ParameterError, match="repeat a name"):
        build(layout, nets=["T0", "T1", "T1", "T3", "T4"])


def test_bulk_among_terminals(layout):
    # a resistor to ground, such as a degeneration, ends on its ring's net
    drawn = build(layout, join="series", nets=["A", "VSS"])
    assert [pin.layer for pin in drawn.terminals_of("VSS")].count("Metal2") == 1
    assert drawn.terminal("VSS", "Metal1").box.inside(drawn.ring.outer)


@pytest.mark.parametrize("units", [8, 7])
def test_ladder_taps_reach_their_two_units(layout, units):
    drawn = build(layout, units=units)
    first = 1
    taps = [f"T{index}" for index in range(units + 1)]
    assert set(drawn.terminals) == set(taps) | {"VSS"}
    for index, tap in enumerate(taps):
        reached = units_reached(drawn, tap)
        wanted = {position for position in (first + index - 1, first + index) if first <= position < first + units}
        assert set(reached) == wanted, tap
        side = "top" if index % 2 else "bottom"
        assert all(sides == {side} for sides in reached.values()), tap


@pytest.mark.parametrize("units", [8, 7])
def test_ladder_taps_are_distinct(layout, units):
    drawn = build(layout, units=units)
    kit = load()
    boxes = {net: terminal for net, terminal in drawn.terminals.items()}
    for net, terminal in boxes.items():
        found = trace(drawn.cell, kit, terminal.layer, terminal.box)
        for other, other_terminal in boxes.items():
            if other == net:
                continue
            touched = found[other_terminal.layer].interacting(db.Region(other_terminal.box))
            assert touched.is_empty(), (net, other)


def test_tap_terminals_leave_the_ring(layout):
    drawn = build(layout, units=8)
    outer = drawn.ring.outer
    for net, terminal in drawn.terminals.items():
        if net == "VSS":
            continue
        assert terminal.layer == "Metal2"
        assert terminal.box.top > outer.top or terminal.box.bottom < outer.bottom, net


@pytest.mark.parametrize("ring", [True, False])
def test_dummies_at_both_ends_tied(layout, ring):
    drawn = build(layout, units=4, ring=ring)
    placed = drawn.info["placed"]
    assert placed[0]["role"] == placed[-1]["role"] == "dummy"
    assert all(entry["role"] == "unit" for entry in placed[1:-1])
    reached = units_reached(drawn, "VSS")
    assert reached == {0: {"bottom", "top"}, len(placed) - 1: {"bottom", "top"}}


def test_without_dummies(layout):
    drawn = build(layout, units=3, dummies=False)
    assert all(entry["role"] == "unit" for entry in drawn.info["placed"])
    assert units_reached(drawn, "VSS") == {}


def test_series_ends(layout):
    drawn = build(layout, units=5, join="series")
    assert set(drawn.terminals) == {"A", "B", "VSS"}
    assert units_reached(drawn, "A") == {1: {"bottom"}}
    assert units_reached(drawn, "B") == {5: {"top"}}
    # every inner join is a strap between exactly two neighbours
    assert len(drawn.info["straps"]) == 4


def test_series_straps_chain_the_units(layout):
    drawn = build(layout, units=4, join="series")
    kit = load()
    heads = {}
    for strap in drawn.info["straps"]:
        found = trace(drawn.cell, kit, "Metal1", strap)["GatPoly"]
        heads[strap.center().x] = sorted(
            position for position, entry in enumerate(drawn.info["placed"])
            if any(not found.interacting(db.Region(entry[side])).is_empty() for side in ("bottom", "top")))
    assert [heads[x] for x in sorted(heads)] == [[1, 2], [2, 3], [3, 4]]


def test_parallel_joins_every_unit(layout):
    drawn = build(layout, units=4, join="parallel")
    units = set(range(1, 5))
    assert units_reached(drawn, "A") == {position: {"bottom"} for position in units}
    assert units_reached(drawn, "B") == {position: {"top"} for position in units}


def test_catalogue_ladder(catalogue, layout):
    drawn, ports = catalogue.CELLS["rppd_ladder"](layout)
    assert ports == [f"T{index}" for index in range(9)] + ["VSS"]
    assert drawn.info["units"] == 8
    assert drawn.info["pcell"].pcell_parameters_by_name()["w"] == "1u"
    assert drawn.info["pcell"].pcell_parameters_by_name()["l"] == "7.5u"
    for index in range(9):
        assert set(units_reached(drawn, f"T{index}")) == {p for p in (index, index + 1) if 1 <= p <= 8}


@pytest.mark.parametrize("changes, space", [
    ({}, 820),
    ({"pSD_b": 0.6}, 960),
    ({"Sal_b": 0.1, "pSD_b": 0.1, "Gat_b": 1.0}, 1000),
])
def test_unit_space_is_the_greatest_need(changes, space):
    assert rules_of(SwappedKit(**changes)).rppd_unit_space == space


def test_catalogue_ladder_substrate_tied_by_ring(catalogue, layout):
    # signoff's LVS matches an rppd by its two ends, so the ring is the substrate tie
    drawn, _ = catalogue.CELLS["rppd_ladder"](layout)
    ring = drawn.ring
    assert ring is not None and (ring.kind, ring.net) == ("ptap", "VSS")
    for entry in drawn.info["placed"]:
        assert entry["extent"].inside(ring.inner)
    assert drawn.terminal("VSS").box.inside(ring.outer)
