import pytest

from slatik.layout.device import device
from slatik.layout.kit import KitError, ParameterError
from slatik.layout.pair import abba, pair
from slatik.layout.ring import guard_ring

import klayout.db as db

OPENING = db.Box(0, 0, 4000, 3000)


def build(layout, primitive, **overrides):
    if primitive == "device":
        return device(layout, **{"kind": "nmos", "width": 2.0, "length": 0.13, "fingers": 4, **overrides})
    if primitive == "pair":
        return pair(layout, **{"kind": "nmos", "width": 2.0, "length": 0.13, "fingers": 4, **overrides})
    return guard_ring(layout, **{"kind": "ptap", "enclose": OPENING, **overrides})


@pytest.mark.parametrize("primitive", ["device", "pair"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_below_kit_minimum(layout, primitive, kind):
    with pytest.raises(ParameterError, match="below the kit's minimum 0.15"):
        build(layout, primitive, kind=kind, width=0.14)


@pytest.mark.parametrize("primitive", ["device", "pair"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_below_kit_minimum(layout, primitive, kind):
    with pytest.raises(ParameterError, match="below the kit's minimum 0.13"):
        build(layout, primitive, kind=kind, length=0.12)


@pytest.mark.parametrize("primitive", ["device", "pair"])
def test_at_kit_minimum_length_is_drawn(layout, primitive):
    drawn = build(layout, primitive, length=0.13)
    assert drawn.cell.bbox().width() > 0


def test_ring_below_contact_width(layout):
    with pytest.raises(ParameterError, match="least that holds a contact"):
        build(layout, "ring", width=0.295)


def test_ring_at_contact_width_is_drawn(layout):
    assert build(layout, "ring", width=0.3).cell.bbox().width() > 0


@pytest.mark.parametrize("primitive", ["device", "pair"])
def test_zero_fingers(layout, primitive):
    with pytest.raises(ParameterError, match="fingers must be at least 1"):
        build(layout, primitive, fingers=0)


def test_ring_needs_a_box(layout):
    with pytest.raises(ParameterError, match="needs a box"):
        build(layout, "ring", enclose=db.Box())


@pytest.mark.parametrize("fingers, unit", [(5, 1), (10, 2), (2, 2)])
def test_abba_odd_unit_count(layout, fingers, unit):
    with pytest.raises(ParameterError, match="even number of units"):
        build(layout, "pair", fingers=fingers, unit=unit)


def test_abba_units_that_do_not_divide(layout):
    with pytest.raises(ParameterError, match="do not split into units"):
        build(layout, "pair", fingers=10, unit=3)


def test_abba_order():
    assert abba(4) == list("ABBAABBA")


@pytest.mark.parametrize("primitive", ["device", "pair", "ring"])
def test_unknown_kit(layout, primitive):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        build(layout, primitive, kit="nokit")


def test_unknown_kind(layout):
    with pytest.raises(ParameterError, match="kind must be one of"):
        build(layout, "device", kind="npn13G2")


def test_finger_too_narrow_for_straps(layout):
    with pytest.raises(ParameterError, match="cannot hold 3 Metal2 straps"):
        build(layout, "pair", width=1.0)


def test_finger_off_grid(layout):
    with pytest.raises(ParameterError, match="off the kit's 5 nm grid"):
        build(layout, "device", width=2.002)


def test_device_strips_alternate(layout):
    drawn = build(layout, "device", fingers=4)
    assert drawn.info["strip_nets"] == ["B", "S", "D", "S", "D", "S", "B"]


def test_device_without_dummies(layout):
    drawn = build(layout, "device", fingers=3, dummies=False)
    assert drawn.info["strip_nets"] == ["S", "D", "S", "D"]
    assert drawn.bulk_links == []


@pytest.mark.parametrize("primitive", ["device", "pair"])
def test_every_net_has_a_terminal(layout, primitive):
    drawn = build(layout, primitive, **({"ring": False} if primitive == "pair" else {}))
    gates = {"G"} if primitive == "device" else {"GA", "GB"}
    assert set(drawn.terminals) == set(drawn.info["strip_nets"]) | gates
