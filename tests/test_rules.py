import dataclasses

import pytest

from slatik.layout.kit import KitError, load
from slatik.layout.rules import KitRules, rules_of
from tests.kits import SwappedKit


def test_values_in_nm():
    rules = rules_of(load())
    assert (rules.grid, rules.cont, rules.via, rules.via2, rules.metal_wide_width) == (5, 160, 190, 190, 390)
    assert (rules.top_metal_width, rules.cmim_min_side, rules.cmim_max_side) == (1640, 1140, 1_000_000)
    assert rules.mos_minimum("nmos") == rules.mos_minimum("pmos") == (150, 130)


def test_areas_counts_and_capacitance():
    rules = rules_of(load())
    assert (rules.metal_area, rules.mim_min_area, rules.mim_max_area) == (144_000, 1_300_000, 5_625_000_000)
    assert rules.via2_wide_count == 3
    assert rules.cmim_area_capacitance == pytest.approx(1.5e-15)
    assert rules.cmim_max_capacitance == pytest.approx(8e-12)


def test_every_field_names_its_key():
    keys = [item.metadata["key"] for item in dataclasses.fields(KitRules)]
    assert len(keys) == len(set(keys))
    assert all(key in load().rules for key in keys)


def test_read_once_per_kit():
    kit = load()
    assert rules_of(kit) is rules_of(kit) is rules_of("ihp-sg13g2")


def test_read_only():
    with pytest.raises(dataclasses.FrozenInstanceError):
        rules_of(load()).grid = 10


def test_swapped_value_is_read():
    assert rules_of(SwappedKit(V1_a=0.2)).via == 200


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        rules_of("nokit")


def test_missing_rule():
    kit = SwappedKit()
    del kit.rules["Vn_b1"]
    with pytest.raises(KitError, match="gives no rule Vn_b1"):
        rules_of(kit)


@pytest.mark.parametrize("changes, key", [({"Mn_a": "wide"}, "Mn_a"), ({"cmim_maxC": "8 pF"}, "cmim_maxC")])
def test_garbled_rule(changes, key):
    with pytest.raises(KitError, match=f"cannot read the kit value {key} = "):
        rules_of(SwappedKit(**changes))


@pytest.mark.parametrize("value", [3.5, -1])
def test_count_not_whole(value):
    with pytest.raises(KitError, match="Vn_b1_nr .* which is no count"):
        rules_of(SwappedKit(Vn_b1_nr=value))


@pytest.mark.parametrize("changes, gap", [({}, 1200), ({"Mim_b": 1.3}, 1300), ({"Mim_c": 0.7}, 1400),
                                          ({"Mim_b": 1.202}, 1205)])
def test_mim_gap_is_the_greater_need(changes, gap):
    assert rules_of(SwappedKit(**changes)).mim_gap == gap


@pytest.mark.parametrize("changes, width", [({}, 260), ({"M1_a": 0.3}, 300), ({"M1_c1": 0.1}, 360),
                                            ({"M1_a": 0.301}, 305)])
def test_metal1_bar_is_the_greater_need(changes, width):
    assert rules_of(SwappedKit(**changes)).m1_bar_width == width
