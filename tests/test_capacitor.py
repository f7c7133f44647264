import klayout.db as db
import pytest

from slatik.layout.capacitor import capacitor, mim_limits
from slatik.layout.kit import KitError, ParameterError, load
from tests.kits import SwappedKit
from tests.nets import flat_regions, trace

AREA_CAPACITANCE = 1.5  # fF/um2, the kit's typical figure


def mims(drawn):
    return list(flat_regions(drawn.cell, load(), ["MIM"])["MIM"].merged().each())


def test_limits_from_kit():
    limits = mim_limits(load())
    assert limits["area_capacitance"] == pytest.approx(1.5e-15)
    assert limits["least_side"] == pytest.approx(1.14)
    assert limits["least_area"] == pytest.approx(1.3)
    # the PCell's 8 pF caps one MIM below the 5625 um2 of the layout rules
    assert limits["greatest_area"] == pytest.approx(8000 / 1.5)


@pytest.mark.parametrize("key", ["width", "length"])
def test_side_below_kit_minimum(layout, key):
    size = {"width": 2.0, "length": 2.0, key: 1.135}
    with pytest.raises(ParameterError, match="below the kit's minimum 1.14 um"):
        capacitor(layout, **size)


@pytest.mark.parametrize("key", ["width", "length"])
def test_side_at_kit_minimum_gets_too_narrow_a_plate(layout, key):
    size = {"width": 3.0, "length": 3.0, key: 1.14}
    with pytest.raises(ParameterError, match="TopMetal1 plate .* below the TopMetal1 minimum width 1.64"):
        capacitor(layout, **size)


@pytest.mark.parametrize("key", ["width", "length"])
def test_side_just_below_wide_enough_plate(layout, key):
    size = {"width": 3.0, "length": 3.0, key: 2.395}
    with pytest.raises(ParameterError, match="draws a 1.26 um TopMetal1 plate"):
        capacitor(layout, **size)
    assert [cell.name for cell in layout.each_cell()] == []


@pytest.mark.parametrize("key", ["width", "length"])
def test_side_at_wide_enough_plate_is_drawn(layout, key):
    size = {"width": 3.0, "length": 3.0, key: 2.4}
    assert len(mims(capacitor(layout, **size))) == 1


def test_area_below_kit_minimum(layout):
    with pytest.raises(ParameterError, match="below the kit's minimum 1.3 um2"):
        capacitor(layout, width=1.14, length=1.14)


def test_area_above_largest_mim(layout):
    with pytest.raises(ParameterError, match="above the kit's largest single MIM"):
        capacitor(layout, width=73.03, length=73.03)


def test_area_just_below_largest_mim_is_drawn(layout):
    assert len(mims(capacitor(layout, width=73.025, length=73.025))) == 1


@pytest.mark.parametrize("key, value", [("width", 10.002), ("length", 10.0025)])
def test_side_off_grid(layout, key, value):
    size = {"width": 10.0, "length": 10.0, key: value}
    with pytest.raises(ParameterError, match="off the kit's 5 nm grid"):
        capacitor(layout, **size)


def test_no_units(layout):
    with pytest.raises(ParameterError, match="units must be at least 1"):
        capacitor(layout, width=10.0, length=10.0, units=0)


def test_unknown_kit(layout):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        capacitor(layout, capacitance=1.0, kit="nokit")


def test_capacitance_below_least_mim(layout):
    with pytest.raises(ParameterError, match="below the kit's least MIM"):
        capacitor(layout, capacitance=0.00194)


def test_capacitance_of_too_narrow_a_plate(layout):
    with pytest.raises(ParameterError, match="below the TopMetal1 minimum width"):
        capacitor(layout, capacitance=0.0086)


def test_capacitance_of_least_plate_is_drawn(layout):
    assert len(mims(capacitor(layout, capacitance=0.00864))) == 1


@pytest.mark.parametrize("value", [0, -1.0, "8.8p", None])
def test_capacitance_not_a_positive_number(layout, value):
    with pytest.raises(ParameterError):
        capacitor(layout, capacitance=value)


def test_capacitance_and_size_together(layout):
    with pytest.raises(ParameterError, match="not both"):
        capacitor(layout, capacitance=1.0, width=10.0, length=10.0)


def test_too_few_units_for_capacitance(layout):
    with pytest.raises(ParameterError, match="needs at least 2 MIM units, not 1"):
        capacitor(layout, capacitance=8.8, units=1)


def test_same_net_on_both_plates(layout):
    with pytest.raises(ParameterError, match="two nets"):
        capacitor(layout, capacitance=1.0, nets=("C", "C"))


@pytest.mark.parametrize("value, units", [(8.0, 1), (8.01, 2), (8.8, 2), (16.01, 3), (0.5, 1)])
def test_units_split_at_largest_mim(layout, value, units):
    drawn = capacitor(layout, capacitance=value)
    assert drawn.info["units"] == units
    shapes = mims(drawn)
    assert len(shapes) == units
    # repeated instances of one PCell variant, never a multiplier
    instances = [instance for instance in drawn.cell.each_inst() if instance.cell.is_pcell_variant()]
    assert len(instances) == units
    assert {instance.cell.pcell_parameters_by_name()["m"] for instance in instances} == {"1"}


@pytest.mark.parametrize("value", [0.5, 2.0, 8.8, 20.0])
def test_area_against_capacitance(layout, value):
    drawn = capacitor(layout, capacitance=value)
    area = sum(polygon.area() for polygon in mims(drawn)) * 1e-6
    assert area * AREA_CAPACITANCE / 1000 == pytest.approx(value, rel=5e-4)
    assert len({(box.bbox().width(), box.bbox().height()) for box in mims(drawn)}) == 1


def test_plates_on_their_own_metals_and_apart(layout):
    drawn = capacitor(layout, capacitance=8.8)
    kit = load()
    top = drawn.terminal("TOP")
    bottom = drawn.terminal("BOTTOM")
    assert (top.layer, bottom.layer) == ("TopMetal1", "Metal5")
    from_top = trace(drawn.cell, kit, top.layer, top.box)
    from_bottom = trace(drawn.cell, kit, bottom.layer, bottom.box)
    assert from_top["Metal5"].is_empty() and from_top["Via4"].is_empty()
    assert from_bottom["TopMetal1"].is_empty() and from_bottom["MIM"].is_empty()
    # the top plate reaches every unit's MIM, and the bottom plate lies under each
    every = db.Region(mims(drawn))
    assert (every - from_top["MIM"]).is_empty()
    assert (every - from_bottom["Metal5"]).is_empty()


def test_terminals_outside_the_plates(layout):
    drawn = capacitor(layout, capacitance=8.8)
    every = db.Region(mims(drawn))
    for net in ("TOP", "BOTTOM"):
        assert every.interacting(db.Region(drawn.terminal(net).box)).is_empty(), net


def test_catalogue_mim(catalogue, layout):
    drawn, ports = catalogue.CELLS["mim_cap"](layout)
    assert ports == ["TOP", "BOTTOM"]
    assert drawn.info["units"] == 2
    assert drawn.info["capacitance_pf"] == pytest.approx(8.8, rel=5e-4)


@pytest.mark.parametrize("changes, greatest", [
    ({}, 8000 / 1.5),
    ({"Mim_g": 4000.0}, 4000.0),
    ({"cmim_maxC": "9p", "Mim_g": 5625.0}, 5625.0),
])
def test_largest_mim_is_the_lesser_limit(changes, greatest):
    assert mim_limits(SwappedKit(**changes))["greatest_area"] == pytest.approx(greatest)


@pytest.mark.parametrize("changes, least", [({}, 1.14), ({"cmim_minLW": "1.2u"}, 1.2), ({"Mim_a": 1.3}, 1.3)])
def test_least_side_is_the_greater_limit(changes, least):
    assert mim_limits(SwappedKit(**changes))["least_side"] == pytest.approx(least)


def test_garbled_kit_value():
    with pytest.raises(KitError, match="cannot read the kit value cmim_caspec"):
        mim_limits(SwappedKit(cmim_caspec="1.5 mF"))


def test_missing_kit_value():
    kit = SwappedKit()
    del kit.rules["cmim_maxC"]
    with pytest.raises(KitError, match="gives no rule cmim_maxC"):
        mim_limits(kit)


def test_exit_below_top_metal_width(layout):
    with pytest.raises(ParameterError, match="below the TopMetal1 minimum width 1.64"):
        capacitor(layout, capacitance=1.0, exit_length=1.635)


def test_exit_at_top_metal_width_is_drawn(layout):
    drawn = capacitor(layout, capacitance=1.0, exit_length=1.64)
    assert drawn.terminal("TOP").box.height() == 1640
