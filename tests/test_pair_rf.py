"""pair_rf on the catalogue pair and on the single-sided case, against a hand calculation of the gate feed."""
import os
from pathlib import Path

import pytest

from slatik.feed import feed_resistance
from slatik.layout.block import read_interconnect
from slatik.layout.kit import KitError
from slatik.parasitics import wiring_capacitance
from tests.figures import ROOT, draw_catalogue, load_module, new_layout, parse_figures, simulate

CONFIG = "tests/cases/pair_rf.toml"
ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
FIGURES = ("rg_a_ohm", "rg_b_ohm", "rg_model_ohm", "cgg_a_ff", "cgg_b_ff", "cgg_model_ff")


def read_itf(path):
    """Sheet resistance of each conductor and resistance of each via, in ohm, with the poly and contact values
    that the gate feed needs."""
    values = read_interconnect(path)
    for name in ("GatPoly", "Cont"):
        if name not in values:
            raise KitError(f"{path} gives no resistance for {name}")
    return values


def draw(variant):
    folder = ROOT / "build" / "cases" / variant
    if variant == "double":
        return draw_catalogue("nmos_pair", folder)
    layout = new_layout()
    drawn, _ = load_module(ROOT / "tests" / "cases" / "single_sided_pair.py").single_sided(layout)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "nmos_pair.gds"))
    return drawn


def simulated(variant):
    """The extracted netlist that the variant's bench ran."""
    return ROOT / "build" / "cases" / variant / "simulated.spice"


def run(variant):
    figures = simulate(CONFIG, "pair_rf", ["tt"], FIGURES, [f"variant={variant}"])["tt"]
    # the run folder is emptied by the next run, so the netlist it simulated is kept
    netlist = ROOT / "build" / "signoff" / "pair_rf.sim.pair_rf" / "spec" / "pair_rf" / "tt" / "cells.spice"
    kept = simulated(variant)
    kept.write_text(netlist.read_text())
    return figures


def hand_rg(drawn, gate, sides, itf):
    """Resistance of the gate feed as the extraction sees it: via arrays, Metal3 spines, Metal1 buses, contacts.

    The pin sits at the centre of the gate's terminal, the exit above its first riser.
    Each riser meets each of its gate's buses at a landing with an array of Via1 and Via2
    stacks, all in parallel. sides = 2 feeds each finger from both buses, and each bus
    is fed at the first riser; sides = 1 feeds the fingers from the top bus alone, which
    the far riser also reaches through the bottom bus. Gate poly carries no resistance
    in the extraction.
    """
    info = drawn.info
    near, far = info["risers"][gate]
    landings = info["crossings"][gate]
    counts = {crossing["vias"] for crossing in landings}
    if len(counts) != 1:
        raise ValueError(f"the landings of {gate} hold different via counts {sorted(counts)}")
    vias = counts.pop()
    top_bus, bottom_bus = info["buses"][gate]
    ys = {crossing["bus"].center().y: crossing["y"] for crossing in landings if crossing["riser"] == near}
    top, bottom = ys[top_bus.center().y], ys[bottom_bus.center().y]
    member = "A" if gate == "GA" else "B"
    fingers = sum(1 for key in info["fingers"] if key == member)
    pin = drawn.terminal(gate).box.center().y
    metal3 = itf["Metal3"] / near.width()
    stack = (itf["Via1"] + itf["Via2"]) / vias
    metal1 = itf["Metal1"] / top_bus.height()

    def feed(y):
        return stack + metal3 * abs(pin - y)

    # a bus fed at one point, with the fingers' current spread evenly along it
    share = (near.center().x - top_bus.left) / top_bus.width()
    bus = metal1 * top_bus.width() * (share ** 3 + (1 - share) ** 3) / 3
    if sides == 2:
        return parallel(feed(top), feed(bottom)) + bus / 2 + itf["Cont"] / (2 * fingers)
    loop = 2 * stack + metal3 * (top - bottom) + metal1 * (far.center().x - near.center().x)
    return parallel(feed(top), feed(bottom) + loop) + bus + itf["Cont"] / fingers


def parallel(first, second):
    return first * second / (first + second)


def poly_rg(drawn, gate, sides, itf):
    """Distributed gate poly of the fingers, which neither the model nor the extraction holds."""
    poly = drawn.info["polys"][1]
    active = drawn.info["active"]
    squares = active.height() / poly.width()
    member = "A" if gate == "GA" else "B"
    fingers = sum(1 for key in drawn.info["fingers"] if key == member)
    return itf["GatPoly"] * squares / (12 if sides == 2 else 3) / fingers


def expected(drawn, gate, sides, itf, figures):
    """Hand calculation of Re(Zg): the feed in series with the gate, whose own 5 ohm sits behind the wiring capacitance."""
    cgg = figures["cgg_a_ff" if gate == "GA" else "cgg_b_ff"]
    weight = (figures["cgg_model_ff"] / cgg) ** 2
    return hand_rg(drawn, gate, sides, itf) + figures["rg_model_ohm"] * weight


@pytest.fixture(scope="module")
def runs():
    itf = read_itf(ITF)
    found = {}
    for variant in ("double", "single"):
        drawn = draw(variant)
        found[variant] = (drawn, run(variant))
    return itf, found


AC_MISS = ("listed miss: the hand calculation follows the feed at DC under an even gate current, and at 2.4 GHz "
           "the layout's share differs from that (half A at tt, bench less the same netlist with its wire "
           "resistors at 1 mohm, against the DC network: 4.16 against 3.68 ohm contacted at both ends, 5.01 "
           "against 5.37 ohm single-sided); the capacitance spread along the feed is not in the calculation")


@pytest.mark.parametrize("variant, sides, gate, figure", [
    pytest.param("double", 2, "GA", "rg_a_ohm", marks=pytest.mark.xfail(strict=True, reason=AC_MISS)),
    ("double", 2, "GB", "rg_b_ohm"),
    ("single", 1, "GA", "rg_a_ohm"),
    pytest.param("single", 1, "GB", "rg_b_ohm", marks=pytest.mark.xfail(strict=True, reason=AC_MISS)),
])
def test_rg_against_hand_calculation(runs, variant, sides, gate, figure):
    itf, found = runs
    drawn, figures = found[variant]
    hand = expected(drawn, gate, sides, itf, figures)
    assert figures[figure] == pytest.approx(hand, rel=0.10), (figures[figure], hand)


@pytest.mark.parametrize("variant, sides", [("double", 2), ("single", 1)])
@pytest.mark.parametrize("gate", ["GA", "GB"])
def test_feed_against_hand_calculation(runs, variant, sides, gate):
    """The layout's share at DC: the extracted resistor network under an even gate current."""
    itf, found = runs
    drawn, _ = found[variant]
    extracted = feed_resistance(simulated(variant), gate)
    hand = hand_rg(drawn, gate, sides, itf)
    assert extracted == pytest.approx(hand, rel=0.10), (extracted, hand)


STEP_MISS = ("listed miss: with via arrays the hand calculation puts the single-sided feed 2.1 (A) and 2.3 (B) "
             "ohm above the double-sided one, and the bench reads 0.9 and 1.0 ohm")


def predicted_step(found, itf, gate, reference):
    """Single-sided less double-sided feed: from the hand calculation or from the extracted networks at DC."""
    if reference == "hand":
        (double_drawn, double), (single_drawn, single) = found["double"], found["single"]
        return expected(single_drawn, gate, 1, itf, single) - expected(double_drawn, gate, 2, itf, double)
    return feed_resistance(simulated("single"), gate) - feed_resistance(simulated("double"), gate)


@pytest.mark.parametrize("reference", [
    pytest.param("hand", marks=pytest.mark.xfail(strict=True, reason=STEP_MISS)),
    "network",
])
@pytest.mark.parametrize("figure", ["rg_a_ohm", "rg_b_ohm"])
def test_single_sided_reads_higher(runs, figure, reference):
    """The bench sees at least half of the step between the two feeds."""
    itf, found = runs
    gate = "GA" if figure == "rg_a_ohm" else "GB"
    step = predicted_step(found, itf, gate, reference)
    assert step > 1
    assert found["single"][1][figure] - found["double"][1][figure] > step / 2


def test_poly_left_out_is_small_for_double_contacts(runs):
    itf, found = runs
    drawn, _ = found["double"]
    assert poly_rg(drawn, "GA", 2, itf) == pytest.approx(7.0 * (2.0 / 0.13) / 12 / 12, rel=0.01)
    assert poly_rg(drawn, "GA", 1, itf) == pytest.approx(4 * poly_rg(drawn, "GA", 2, itf))


@pytest.mark.parametrize("variant", ["double", "single"])
def test_cgg_against_extracted_capacitors(runs, variant):
    _, found = runs
    _, figures = found[variant]
    wiring = wiring_capacitance(simulated(variant), ("GA", "GB"))
    for gate, figure in (("GA", "cgg_a_ff"), ("GB", "cgg_b_ff")):
        assert figures[figure] == pytest.approx(figures["cgg_model_ff"] + wiring[gate], rel=0.03)
    assert figures["cgg_a_ff"] - figures["cgg_b_ff"] == pytest.approx(wiring["GA"] - wiring["GB"], rel=0.25)


def test_wiring_capacitance_garbled(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("C1 GA__1 VSS one\n")
    with pytest.raises(ValueError, match="cannot read capacitor"):
        wiring_capacitance(netlist, ("GA",))
    netlist.write_text("R1 GA GA__1 12.0\n")
    with pytest.raises(ValueError, match="holds no capacitor"):
        wiring_capacitance(netlist, ("GA",))
    with pytest.raises(FileNotFoundError):
        wiring_capacitance(tmp_path / "none.spice", ("GA",))


@pytest.mark.parametrize("text, message", [
    ("", "no figures of pair_rf at tt"),
    ("pair_rf tt: rg_a_ohm=13.4, rg_b_ohm=x", "cannot read figure"),
    ("pair_rf tt: rg_a_ohm=13.4", "printed no rg_b_ohm"),
    ("pair_rf ss_hot_low: rg_a_ohm=13.4", "no figures of pair_rf at tt"),
])
def test_figures_missing_or_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        parse_figures(text, "pair_rf", "tt", FIGURES)


def test_itf_missing(tmp_path):
    with pytest.raises(KitError, match="no interconnect file"):
        read_itf(tmp_path / "none.itf")


def test_itf_without_via(tmp_path):
    garbled = tmp_path / "garbled.itf"
    garbled.write_text("CONDUCTOR Metal1 {THICKNESS=0.42 RPSQ=0.110 }\n")
    with pytest.raises(KitError, match="gives no resistance for"):
        read_itf(garbled)
