"""The gate-feed resistance of an extracted netlist, on small networks with known answers."""
import pytest

from slatik.feed import FeedError, feed_resistance
from tests.figures import ROOT

CASES = ROOT / "tests" / "cases" / "feed"


def test_two_fingers():
    # 1 A through 2 ohm, then 0.5 A through each 4 ohm: both gates at 4 V
    assert feed_resistance(CASES / "two_fingers.spice", "G") == pytest.approx(4.0)


def test_unequal_fingers_and_one_on_the_pin():
    # a third of 1 A through 1 ohm and through 3 ohm, and one gate at the pin: (1 + 3 + 0) / 3 / 3
    assert feed_resistance(CASES / "unequal.spice", "G") == pytest.approx(4 / 9)


def test_a_net_without_devices():
    with pytest.raises(FeedError, match="no device has its gate on S"):
        feed_resistance(CASES / "two_fingers.spice", "S")


@pytest.mark.parametrize("case, message", [
    ("cut_off.spice", "no resistive path to the pin"),
    ("garbled.spice", "cannot read resistor line"),
    ("crossed.spice", "joins G to another net"),
    ("none.spice", "no extracted netlist"),
])
def test_bad_networks_fail(case, message):
    with pytest.raises(FeedError, match=message):
        feed_resistance(CASES / case, "G")
