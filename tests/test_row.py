"""Riser placement and via arrays of the finger row."""
import pytest

from slatik.layout.device import device
from slatik.layout.kit import ParameterError
from slatik.layout.pair import pair, pair_order
from slatik.layout.row import DUMMY, Member, riser_runs, via_count

PAIR = {"A": Member("GA", "S", "DA"), "B": Member("GB", "S", "DB")}


def test_pair_risers_over_runs_of_four():
    order = pair_order(12, 2)
    assert riser_runs(order, PAIR, "GA") == [[7, 8, 9, 10], [15, 16, 17, 18]]
    assert riser_runs(order, PAIR, "GB") == [[3, 4, 5, 6], [19, 20, 21, 22]]


def test_equal_runs_take_the_outer():
    # AABBBBAAAABBBBAA: A's runs of two at the ends and the centre run's left half tie
    assert riser_runs(pair_order(8, 2), PAIR, "GA") == [[1, 2], [15, 16]]


def test_device_risers_over_both_halves():
    order = [DUMMY] + ["M"] * 10 + [DUMMY]
    assert riser_runs(order, {"M": Member("G", "S", "D")}, "G") == [[1, 2, 3, 4, 5], [6, 7, 8, 9, 10]]


def test_single_finger_has_one_riser():
    order = [DUMMY, "M", DUMMY]
    assert riser_runs(order, {"M": Member("G", "S", "D")}, "G") == [[1]]


def test_asymmetric_order_refused():
    order = [DUMMY, "A", "A", "B", "A", "B", "B", DUMMY]
    with pytest.raises(ParameterError, match="not placed symmetrically"):
        riser_runs(order, PAIR, "GA")


@pytest.mark.parametrize("width, count", [(190, 1), (599, 1), (600, 2), (1419, 3), (1420, 4)])
def test_via_count_fills_the_span(width, count):
    assert via_count(width, 190, 220) == count


def test_landing_vias_inside_the_riser_span(layout):
    drawn = pair(layout, "nmos", 2.0, 0.13, 12, unit=2, name="dut")
    for crossing in drawn.info["crossings"]["GA"]:
        landing = crossing["landing"]
        # four vias at 0.41 um pitch with 0.05 um end caps
        assert landing.width() == 3 * 410 + 190 + 2 * 50


def test_catalogue_pair_landings(layout):
    drawn = pair(layout, "nmos", 2.0, 0.13, 12, unit=2, name="dut")
    for gate in ("GA", "GB"):
        crossings = drawn.info["crossings"][gate]
        assert len(crossings) == 4
        assert {crossing["vias"] for crossing in crossings} == {4}


def test_device_landings_equal(layout):
    drawn = device(layout, "nmos", 2.0, 0.13, 10, name="dut")
    assert {crossing["vias"] for crossing in drawn.info["crossings"]["G"]} == {5}


def test_outer_tracks_keep_their_via_rows(layout):
    drawn = device(layout, "nmos", 2.0, 0.13, 10, name="dut")
    tracks = drawn.info["tracks"]
    active = drawn.info["active"]
    # two rows of Via1 on every strip of each net, after the outer edges moved in
    assert tracks["S"]["vias"] == 2 * drawn.info["strip_nets"].count("S")
    assert tracks["D"]["vias"] == 2 * drawn.info["strip_nets"].count("D")
    assert drawn.terminal("S").box.bottom > active.bottom and drawn.terminal("D").box.top < active.top
