import os
import re
import shutil
import subprocess
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db
import pytest

from slatik.layout.block import Block, Route, RouteError, read_interconnect, via_count, via_rules
from slatik.layout.capacitor import capacitor
from slatik.layout.device import device
from slatik.layout.geometry import Terminal
from slatik.layout.kit import KitError, ParameterError, load
from slatik.layout.resistor import resistor_array
from slatik.layout.ring import enclose

CASES = Path(__file__).parent / "cases" / "block"

# typical interconnect of the kit: ohm per square, ohm per cut
SHEET = {"Metal4": 0.088, "Metal5": 0.088}
CUT = {"Via2": 9.0, "Via3": 9.0, "Via4": 9.0}

# cut, space and enclosure on every side in nm (V1_a, V1_b, V1_c1; Vn_a, Vn_b, Vn_c1; TV1_a, TV1_b, TV1_d)
VIAS = {
    "Via1": (190, 220, 50, "Metal1", "Metal2"),
    "Via2": (190, 220, 50, "Metal2", "Metal3"),
    "Via3": (190, 220, 50, "Metal3", "Metal4"),
    "Via4": (190, 220, 50, "Metal4", "Metal5"),
    "TopVia1": (420, 420, 420, "Metal5", "TopMetal1"),
}
WIDE_SPACE = 290
METAL_SPACE = 210
METAL_AREA = 144000



def nmos(layout, name, nets=("G", "VSS", "D", "VSS"), fingers=10):
    row = device(layout, "nmos", 2.0, 0.13, fingers, dummies=False, name=f"{name}_row", nets=nets)
    return enclose(layout, row, name)


def region(cell, name, deep=True):
    layout = cell.layout()
    index = layout.find_layer(*load().layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)) if deep else db.Region(cell.shapes(index))


def read_back(block, folder):
    """The block's layout written to GDS and read again."""
    path = folder / f"{block.cell.name}.gds"
    block.layout.write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout


def least_span(count, cut, space, enclosure):
    return count * cut + (count - 1) * space + 2 * enclosure


def steps(cuts):
    """Distinct gaps between neighbouring cuts along x and along y."""
    boxes = [polygon.bbox() for polygon in cuts.each()]
    gaps = set()
    for edge in (lambda box: box.left, lambda box: box.bottom):
        starts = sorted({edge(box) for box in boxes})
        gaps |= {after - before - boxes[0].width() for before, after in zip(starts, starts[1:])}
    return gaps


# route resistance by hand

def test_interconnect_values():
    values = read_interconnect()
    for name, value in {**SHEET, **CUT}.items():
        assert values[name] == pytest.approx(value, rel=1e-9)


def test_interconnect_missing_file(tmp_path):
    with pytest.raises(KitError, match="no interconnect file"):
        read_interconnect(tmp_path / "none.itf")


def test_interconnect_missing_via():
    with pytest.raises(KitError, match="no resistance for Via4"):
        read_interconnect(CASES / "no_via4.itf")


def test_interconnect_garbled_value():
    with pytest.raises(KitError, match="Metal4"):
        read_interconnect(CASES / "garbled_metal4.itf")


def drain_route(layout, tmp_path, offset):
    """Two equal nmos rows, the second `offset` nm from the first, drains joined on Metal4 1 um wide."""
    drawn = nmos(layout, "row")
    block = Block(layout, "route")
    first = block.place(drawn, 0, 0, name="first")
    second = block.place(drawn, *offset, name="second")
    # each landing is 1 um along the 0.68 um drain strap, which holds 2 x 1 cuts
    assert first.terminal("D").box.height() == 680
    route = block.connect(first.terminal("D"), second.terminal("D"), "Metal4", 1000)
    return route, read_back(block, tmp_path)


def check_cuts(route, written, layer, expected):
    """The block's own cuts in the written GDS, against the hand count and the route's; all under its metal."""
    cell = written.cell("route")
    metal = region(cell, layer, deep=False)
    for via, count in expected.items():
        drawn = region(cell, via, deep=False)
        assert drawn.count() == count, via
        assert drawn.not_inside(metal).is_empty(), via
        assert sum(cuts for name, cuts in route.arrays if name == via) == count, via


def test_straight_route_resistance(layout, tmp_path):
    route, written = drain_route(layout, tmp_path, (20000, 0))
    check_cuts(route, written, "Metal4", {"Via2": 4, "Via3": 4})

    # 20 um between landing centres at 1 um is 20 squares; each end has 2 Via2 and 2 Via3 cuts in parallel
    wire = 20 * SHEET["Metal4"]
    hand = wire + 2 * (CUT["Via2"] / 2 + CUT["Via3"] / 2)
    values = read_interconnect()
    assert Route(route.net, wires=route.wires).resistance(values) == pytest.approx(wire, rel=0.01)
    assert route.resistance(values) == pytest.approx(hand, rel=0.01)
    metal = region(written.cell("route"), "Metal4", deep=False).merged()
    assert metal.count() == 1 and metal.bbox().width() == 21000 and metal.bbox().height() == 1000


def test_bent_route_resistance(layout, tmp_path):
    route, written = drain_route(layout, tmp_path, (20000, 8000))
    check_cuts(route, written, "Metal4", {"Via2": 4, "Via3": 4})
    assert [direction for *_, direction in route.wires] == ["x", "y"]

    # along the centre line, corner included: 20 um then 8 um at 1 um is 28 squares
    wire = 28 * SHEET["Metal4"]
    hand = wire + 2 * (CUT["Via2"] / 2 + CUT["Via3"] / 2)
    values = read_interconnect()
    assert Route(route.net, wires=route.wires).resistance(values) == pytest.approx(wire, rel=0.01)
    assert route.resistance(values) == pytest.approx(hand, rel=0.01)


def test_resistor_to_mim_resistance(layout, tmp_path):
    resistor = resistor_array(layout, 1.0, 2.0, 2, join="series", name="res", nets=("X", "B"))
    mim = capacitor(layout, width=5.0, length=5.0, name="mim", nets=("TOP", "X"))
    block = Block(layout, "route")
    placed = block.place(resistor, 0, 0)
    assert placed.terminal("X").layer == "Metal2"
    riser = placed.terminal("X").box
    assert riser.width() == 700

    # landings: 1 um up the riser from its foot, and 1 um in from the left end of the MIM's Metal5 exit;
    # the MIM goes where these two centres are 15 um apart in x and 10 um in y
    start = db.Point(riser.center().x, riser.bottom + 1000)
    exit_box = mim.terminal("X").box
    corner = mim.outline.p1
    x = start.x + 15000 - 1000 - (exit_box.left - corner.x)
    y = start.y + 10000 - (exit_box.center().y - corner.y)
    capacitor_exit = block.place(mim, x, y).terminal("X")
    route = block.connect(placed.terminal("X"), capacitor_exit, "Metal5", 1000,
                          near=(start.y, capacitor_exit.box.left + 1000))
    written = read_back(block, tmp_path)

    # a 0.7 x 1 um landing holds 2 x 2 cuts of each of Via2, Via3 and Via4; the exit is on Metal5 already
    check_cuts(route, written, "Metal5", {"Via2": 4, "Via3": 4, "Via4": 4})
    wire = (15 + 10) * SHEET["Metal5"]
    hand = wire + CUT["Via2"] / 4 + CUT["Via3"] / 4 + CUT["Via4"] / 4
    values = read_interconnect()
    assert Route(route.net, wires=route.wires).resistance(values) == pytest.approx(wire, rel=0.01)
    assert route.resistance(values) == pytest.approx(hand, rel=0.01)


# via counts at the limits

def rule_of(via):
    return via_rules(load())[via]


@pytest.mark.parametrize("via", VIAS)
def test_via_rules_from_kit(via):
    cut, space, enclosure, *_ = VIAS[via]
    rule = rule_of(via)
    assert (rule.size, rule.space, max(rule.below, rule.above)) == (cut, space, enclosure)


@pytest.mark.parametrize("count", [1, 2, 3])
@pytest.mark.parametrize("via", VIAS)
def test_least_box_for_cuts(layout, via, count):
    cut, space, enclosure, lower, upper = VIAS[via]
    span = least_span(count, cut, space, enclosure)
    single = least_span(1, cut, space, enclosure)
    assert via_count(span, rule_of(via)) == count
    assert via_count(span - 5, rule_of(via)) == count - 1

    block = Block(layout, "vias")
    for position, (width, height) in enumerate(((span, single), (single, span))):
        box = db.Box(0, 0, width, height).moved(db.Vector(position * 10000, 0))
        assert block.via_array("TAIL", box, lower, upper) == count
        cuts = region(block.cell, via) & db.Region(box)
        assert cuts.count() == count
        assert (db.Region(box.enlarged(-enclosure, -enclosure)) & cuts).count() == count
        if count > 1:
            assert steps(cuts) == {space}

        narrow = db.Box(0, 0, width - 5, height) if position == 0 else db.Box(0, 0, width, height - 5)
        narrow.move(db.Vector(position * 10000, 20000))
        if count == 1:
            with pytest.raises(RouteError, match="TAIL.*holds no " + via):
                block.via_array("TAIL", narrow, lower, upper)
        else:
            assert block.via_array("TAIL", narrow, lower, upper) == count - 1
            assert (region(block.cell, via) & db.Region(narrow)).count() == count - 1


@pytest.mark.parametrize("side, count, gap", [(1515, 9, 220), (1520, 9, WIDE_SPACE), (1725, 9, WIDE_SPACE),
                                              (1730, 16, WIDE_SPACE)])
@pytest.mark.parametrize("via", ["Via1", "Via2", "Via3", "Via4"])
def test_wide_space_past_three_by_three(layout, via, side, count, gap):
    """1515 nm holds 3 x 3 at the normal space, 1520 nm would hold 4 x 4 and takes the wide one."""
    _, _, _, lower, upper = VIAS[via]
    block = Block(layout, "vias")
    box = db.Box(0, 0, side, side)
    assert block.via_array("TAIL", box, lower, upper) == count
    cuts = region(block.cell, via)
    assert cuts.count() == count
    assert steps(cuts) == {gap}


@pytest.mark.parametrize("width, height", [(1520, 1110), (1110, 1520)])
def test_three_rows_keep_normal_space(layout, width, height):
    block = Block(layout, "vias")
    assert block.via_array("TAIL", db.Box(0, 0, width, height), "Metal2", "Metal3") == 12
    assert steps(region(block.cell, "Via2")) == {220}


def test_top_via_has_no_wide_space(layout):
    block = Block(layout, "vias")
    side = least_span(4, 420, 420, 420)
    assert block.via_array("TAIL", db.Box(0, 0, side, side), "Metal5", "TopMetal1") == 16
    assert steps(region(block.cell, "TopVia1")) == {420}


def test_stack_pad_meets_least_area(layout):
    block = Block(layout, "vias")
    block.stack("TAIL", db.Box(0, 0, 290, 290), "Metal2", "Metal4")
    pads = region(block.cell, "Metal3").merged()
    assert pads.count() == 1 and pads.area() >= METAL_AREA


# refusals

@pytest.fixture
def two_rows(layout):
    first = nmos(layout, "a", nets=("G", "VSS", "OUTP", "VSS"))
    second = nmos(layout, "b", nets=("G2", "OUTP", "OUTN", "VSS"))
    block = Block(layout, "top")
    return block, block.place(first, 0, 0), block.place(second, 20000, 0)


def test_route_between_two_nets(two_rows):
    block, first, second = two_rows
    with pytest.raises(RouteError, match="OUTP and OUTN"):
        block.connect(first.terminal("OUTP"), second.terminal("OUTN"), "Metal4", 1000)
    assert not block.drawn


def test_route_across_another_wire(two_rows):
    block, first, second = two_rows
    block.wire("BIAS", "Metal4", db.Box(10000, -5000, 10500, 10000))
    with pytest.raises(RouteError, match="OUTP on Metal4 .* of BIAS"):
        block.connect(first.terminal("OUTP"), second.terminal("OUTP"), "Metal4", 1000)


def test_refused_route_draws_nothing(two_rows):
    block, first, second = two_rows
    block.wire("BIAS", "Metal4", db.Box(10000, -5000, 10500, 10000))
    with pytest.raises(RouteError):
        block.connect(first.terminal("OUTP"), second.terminal("OUTP"), "Metal4", 1000)
    assert "OUTP" not in block.drawn.get("Via2", {})
    assert region(block.cell, "Via2", deep=False).is_empty()


def test_landing_on_ring_too_narrow(two_rows):
    """A 0.5 um ring side holds Via1 to Via4, but no TopVia1, which needs 1.26 um."""
    block, first, _ = two_rows
    side = first.terminal("VSS", "Metal1")
    assert min(side.box.width(), side.box.height()) == 500
    with pytest.raises(RouteError, match="VSS's Metal1 terminal.*holds no TopVia1"):
        block.landing(side, "TopMetal1", 2000)
    assert block.landing(side, "Metal5", 500).height() == 500


def test_landing_at_one_cut(layout):
    block = Block(layout, "top")
    block.landing(Terminal("TAIL", "Metal2", db.Box(0, 0, 290, 2000)), "Metal3", 1000)
    assert region(block.cell, "Via2").count() == 2
    with pytest.raises(RouteError, match="TAIL's Metal2 terminal.*holds no Via2"):
        block.landing(Terminal("TAIL", "Metal2", db.Box(5000, 0, 5285, 2000)), "Metal3", 1000)


def test_wire_off_grid(layout):
    block = Block(layout, "top")
    with pytest.raises(RouteError, match="OUTP on Metal4 .* off the kit's 5 nm grid"):
        block.wire("OUTP", "Metal4", db.Box(0, 0, 1002, 10000))
    block.wire("OUTP", "Metal4", db.Box(0, 0, 1005, 10000))


@pytest.mark.parametrize("layer, least", [("Metal1", 160), ("Metal4", 200), ("TopMetal1", 1640)])
def test_wire_below_least_width(layout, layer, least):
    block = Block(layout, "top")
    with pytest.raises(RouteError, match=f"OUTP on {layer} is {least - 5} nm wide"):
        block.wire("OUTP", layer, db.Box(0, 0, least - 5, 10000))
    with pytest.raises(RouteError, match=f"OUTP on {layer} is {least - 5} nm wide"):
        block.wire("OUTP", layer, db.Box(0, 0, 10000, least - 5))
    block.wire("OUTP", layer, db.Box(0, 0, least, 10000))


def test_placement_off_grid(layout):
    block = Block(layout, "top")
    drawn = nmos(layout, "a")
    with pytest.raises(ParameterError, match=r"placement \(1002, 0\) is off"):
        block.place(drawn, 1002, 0)
    with pytest.raises(ParameterError, match=r"placement \(0, 1002\) is off"):
        block.place(drawn, 0, 1002)
    assert not block.placed


# clearance against a placed cell's inner shapes

def gate_metal3(block, placed):
    """The row's Metal3 (gate risers and their landings) as placed, read from the block's instance."""
    inst = next(inst for inst in block.cell.each_inst() if inst.cell_index == placed.drawn.cell.cell_index())
    return region(placed.drawn.cell, "Metal3").transformed(inst.trans)


def test_landing_moves_clear_of_risers(layout):
    block = Block(layout, "top")
    placed = block.place(nmos(layout, "a"), 0, 0)
    strap = placed.terminal("D").box
    riser = placed.terminals_of("G", "Metal3")[0].box
    assert strap.overlaps(riser)

    box = block.landing(placed.terminal("D"), "Metal4", 1000, near=riser.center().x)
    assert strap.contains(box.p1) and strap.contains(box.p2)
    assert not box.overlaps(riser)
    pad = region(block.cell, "Metal3", deep=False)
    assert pad.bbox() == box
    assert pad.sized(METAL_SPACE - 1).interacting(gate_metal3(block, placed)).is_empty()


def test_metal3_landing_clear_of_risers(layout):
    block = Block(layout, "top")
    placed = block.place(nmos(layout, "a"), 0, 0)
    riser = placed.terminals_of("G", "Metal3")[0].box
    box = block.landing(placed.terminal("D"), "Metal3", 1000, near=riser.center().x)
    gates = gate_metal3(block, placed)
    assert region(block.cell, "Via2", deep=False).interacting(gates).is_empty()
    assert db.Region(box).sized(METAL_SPACE - 1).interacting(gates).is_empty()


def test_landing_with_no_clear_place(layout):
    """Two fingers put a G riser over each end of the 1.3 um drain strap."""
    block = Block(layout, "top")
    placed = block.place(nmos(layout, "a", fingers=2), 0, 0)
    with pytest.raises(RouteError, match="no place on D's Metal2 terminal .* of G of a"):
        block.landing(placed.terminal("D"), "Metal4", 1000)
    assert region(block.cell, "Via2", deep=False).is_empty()
    assert not block.drawn


# placement

@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("rotation", [0, 1, 2, 3])
def test_pins_follow_placement(layout, rotation, mirror):
    drawn = nmos(layout, "a")
    block = Block(layout, "top")
    placed = block.place(drawn, 3000, -2000, rotation, mirror)
    assert (placed.outline.left, placed.outline.bottom) == (3000, -2000)
    assert block.cell.bbox() == placed.outline

    inst = next(block.cell.each_inst())
    assert inst.trans.angle == rotation and inst.trans.is_mirror() == mirror
    assert [pin.box for pin in placed.pins] == [pin.box.transformed(inst.trans) for pin in drawn.pins]
    assert [(pin.net, pin.layer) for pin in placed.pins] == [(pin.net, pin.layer) for pin in drawn.pins]
    assert placed.ring.outer == drawn.ring.outer.transformed(inst.trans)
    for pin in placed.pins:
        assert (db.Region(pin.box) - region(block.cell, pin.layer)).is_empty(), pin

    strap = placed.terminal("D").box
    assert (strap.width() > strap.height()) == (rotation % 2 == 0)


def test_rotation_in_degrees(layout):
    drawn = nmos(layout, "a")
    block = Block(layout, "top")
    try:
        placed = block.place(drawn, 0, 0, rotation=90)
    except ParameterError:
        return
    assert next(block.cell.each_inst()).trans.angle == 1
    assert placed.terminal("D").box.height() > placed.terminal("D").box.width()


# rails and labels

def test_label_on_pin_and_text(layout):
    block = Block(layout, "top")
    box = db.Box(0, 0, 2000, 1000)
    block.label("OUTP", "Metal4", box)
    assert [polygon.bbox() for polygon in region(block.cell, "Metal4.pin", deep=False).each()] == [box]
    assert region(block.cell, "Metal4", deep=False).is_empty()
    index = layout.find_layer(*load().layer("Metal4.text"))
    texts = [shape.text for shape in block.cell.shapes(index).each()]
    assert [text.string for text in texts] == ["OUTP"]
    assert box.contains(db.Point(texts[0].x, texts[0].y))


def test_label_on_unknown_layer(layout):
    with pytest.raises(KitError, match="no layer Metal9.pin"):
        Block(layout, "top").label("OUTP", "Metal9", db.Box(0, 0, 1000, 1000))


def test_rails_keep_their_space(layout):
    """The block keeps Mn_e (0.24 um) between nets on Metal2 to Metal5."""
    block = Block(layout, "top")
    block.rail("VSS", "Metal4", db.Box(0, 0, 20000, 2000))
    with pytest.raises(RouteError, match="VDD on Metal4 .* of VSS"):
        block.rail("VDD", "Metal4", db.Box(0, 2235, 20000, 4235))
    block.rail("VDD", "Metal4", db.Box(0, 2240, 20000, 4240))
    assert region(block.cell, "Metal4", deep=False).merged().count() == 2


# kit DRC

# deck, and rules that it must declare to count as run
DECKS = {"main": ("ihp-sg13g2.drc", {"M4.a", "V3.a", "TV1.a"}),
         "maximal": ("rule_decks/sg13g2_maximal.drc", {"M3.d", "V2.b1"})}


def kit_drc(gds, top, folder):
    """Violations from the kit's KLayout decks in flat mode, each as (rule, shapes)."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the path, so the kit's DRC cannot run")
    decks = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    found = []
    for name, (deck, expected) in DECKS.items():
        report = folder / f"{name}.lyrdb"
        values = {"input": gds, "topcell": top, "report": report, "run_mode": "flat", "log": os.devnull,
                  "threads": 1, "no_recommended": "false"}
        command = ["klayout", "-b", "-r", str(decks / deck)]
        for key, value in values.items():
            command += ["-rd", f"{key}={value}"]
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
        assert re.search(r"(tables '[\w ]+'|maximum ruleSet) completed", result.stdout), result.stdout[-2000:]
        root = ElementTree.parse(report).getroot()
        assert root.findtext("top-cell") == top
        rules = {entry.findtext("name") for entry in root.iterfind(".//categories/category")}
        assert expected <= rules, f"{deck} did not run {sorted(expected - rules)}"
        for item in root.iterfind("items/item"):
            shapes = " ".join(value.text or "" for value in item.iterfind("values/value"))
            found.append((item.findtext("category"), shapes))
    return found


@pytest.mark.slow
def test_small_block_passes_kit_drc(layout, tmp_path):
    first = nmos(layout, "a", nets=("GA", "VSS", "OUT", "VSS"))
    second = nmos(layout, "b", nets=("GB", "VSS", "OUT", "VSS"))
    block = Block(layout, "pair_block")
    left = block.place(first, 0, 0)
    right = block.place(second, 12000, 0, mirror=True, rotation=2)
    route = block.connect(left.terminal("OUT"), right.terminal("OUT"), "Metal4", 1000)
    layer, wire, _ = route.wires[0]
    block.label("OUT", layer, wire)
    for placed, gate in ((left, "GA"), (right, "GB")):
        block.label(gate, "Metal3", placed.terminal(gate).box)
    block.label("VSS", "Metal1", left.terminal("VSS", "Metal1").box)
    gds = tmp_path / "pair_block.gds"
    layout.write(str(gds))
    assert kit_drc(gds, "pair_block", tmp_path) == []


# neighbours in a row

def pmos(layout, name, fingers=4):
    row = device(layout, "pmos", 2.0, 0.13, fingers, dummies=False, name=f"{name}_row",
                 nets=("G", "VDD", "D", "VDD"))
    return enclose(layout, row, name)


def test_rings_on_one_bulk_abut(layout):
    block = Block(layout, "top")
    first = block.place(nmos(layout, "a"), 0, 0)
    second = block.beside(first, nmos(layout, "b", fingers=6))
    assert second.ring.outer.left == first.ring.outer.right
    assert second.outline.bottom == first.outline.bottom


def test_rings_of_two_kinds_keep_the_well_space(layout):
    block = Block(layout, "top")
    first = block.place(nmos(layout, "a"), 0, 0)
    second = block.beside(first, pmos(layout, "b"))
    assert second.outline.left - first.outline.right == 620
    third = block.beside(second, nmos(layout, "c"))
    assert third.outline.left - second.outline.right == 620


def test_rings_of_one_kind_on_two_nets_do_not_abut(layout):
    block = Block(layout, "top")
    first = block.place(nmos(layout, "a"), 0, 0)
    other = enclose(layout, device(layout, "nmos", 2.0, 0.13, 4, dummies=False, name="c_row",
                                   nets=("G", "S", "D", "SUB")), "c")
    second = block.beside(first, other)
    assert second.outline.left - first.outline.right == 620
