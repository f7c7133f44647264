import importlib.util
import shutil
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from slatik.layout.kit import KitError, ParameterError, load
from slatik.layout.mirror import mirror
from slatik.layout.row import DUMMY
from tests.nets import flat_regions, mirrored, trace

CASES = Path(__file__).resolve().parent / "cases"


def build(layout, **overrides):
    return mirror(layout, **{"kind": "nmos", "width": 2.0, "length": 0.5, "name": "dut", **overrides})


def touches(region, box):
    return not region.interacting(db.Region(box)).is_empty()


def centroid(drawn, key):
    xs = [poly.center().x for poly, finger in zip(drawn.info["polys"], drawn.info["fingers"]) if finger == key]
    return Fraction(sum(xs), len(xs))


# refusals, each beside the nearest count that is drawn

@pytest.mark.parametrize("unit, names", [(1, "such as 2"), (3, "such as 2 or 4"), (5, "such as 4 or 6")])
def test_odd_unit_refused(layout, unit, names):
    with pytest.raises(ParameterError, match=f"unit must be an even number of fingers, {names}"):
        build(layout, unit=unit)


@pytest.mark.parametrize("unit", [2, 4])
def test_even_unit_drawn(layout, unit):
    drawn = build(layout, unit=unit)
    assert drawn.info["fingers"].count("R") == unit


@pytest.mark.parametrize("ratio, ref_units, names", [
    (3, 1, "ratio 2 or 4, or 2 reference units"),
    (1, 1, "ratio 2, or 2 reference units"),
    (5, 3, "ratio 4 or 6, or 2 or 4 reference units"),
])
def test_output_split_unequal_refused(layout, ratio, ref_units, names):
    with pytest.raises(ParameterError, match=f"do not split equally on both sides of the reference; {names}, would"):
        build(layout, ratio=ratio, ref_units=ref_units)


@pytest.mark.parametrize("ratio, ref_units", [(2, 1), (4, 1), (1, 2), (3, 2)])
def test_output_split_equal_drawn(layout, ratio, ref_units):
    drawn = build(layout, ratio=ratio, ref_units=ref_units)
    assert drawn.info["fingers"].count("O") == 2 * ratio * ref_units


@pytest.mark.parametrize("name, value, message", [
    ("ratio", 0, "ratio must be at least 1, not 0"),
    ("ratio", -2, "ratio must be at least 1, not -2"),
    ("ratio", 2.5, "ratio must be a whole number, not 2.5"),
    ("ratio", 4.0, "ratio must be a whole number, not 4.0"),
    ("ratio", True, "ratio must be a whole number, not True"),
    ("unit", 0, "unit must be at least 1, not 0"),
    ("unit", 2.0, "unit must be a whole number"),
    ("ref_units", 0, "ref_units must be at least 1, not 0"),
    ("ref_units", 0.5, "ref_units must be a whole number"),
])
def test_count_not_positive_whole_refused(layout, name, value, message):
    with pytest.raises(ParameterError, match=message):
        build(layout, **{name: value})


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_below_kit_minimum(layout, kind):
    with pytest.raises(ParameterError, match="below the kit's minimum 0.15"):
        build(layout, kind=kind, width=0.14)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_below_kit_minimum(layout, kind):
    with pytest.raises(ParameterError, match="below the kit's minimum 0.13"):
        build(layout, kind=kind, length=0.12)


def test_at_kit_minimum_length_drawn(layout):
    assert build(layout, length=0.13).cell.bbox().width() > 0


def test_finger_too_narrow_for_three_straps(layout):
    with pytest.raises(ParameterError, match="cannot hold 3 Metal2 straps"):
        build(layout, width=1.15)


def test_finger_just_wide_enough_drawn(layout):
    assert build(layout, width=1.16).cell.bbox().width() > 0


def test_unknown_kit(layout):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        build(layout, kit="nokit")


def test_unknown_kind(layout):
    with pytest.raises(ParameterError, match="kind must be one of"):
        build(layout, kind="npn13G2")


# the drawn row

@pytest.fixture(params=[("nmos", 2, 4, 1), ("pmos", 2, 4, 1), ("nmos", 4, 2, 1), ("nmos", 2, 1, 2), ("pmos", 2, 3, 2)],
                ids=lambda p: f"{p[0]}-u{p[1]}-r{p[2]}-ref{p[3]}")
def drawn(layout, request):
    kind, unit, ratio, ref_units = request.param
    result = build(layout, kind=kind, unit=unit, ratio=ratio, ref_units=ref_units)
    result.info.update(unit=unit, ratio=ratio, ref_units=ref_units)
    return result


def test_centroids_at_row_centre(drawn):
    polys = drawn.info["polys"]
    centre = Fraction(drawn.info["active"].center().x)
    assert polys[0].center().x + polys[-1].center().x == 2 * centre
    assert centroid(drawn, "R") == centre
    assert centroid(drawn, "O") == centroid(drawn, "R")


def test_reference_in_centre_outputs_split(drawn):
    fingers = [finger for finger in drawn.info["fingers"] if finger != DUMMY]
    unit, ratio, ref_units = drawn.info["unit"], drawn.info["ratio"], drawn.info["ref_units"]
    side = ["O"] * (ratio * ref_units // 2 * unit)
    assert fingers == side + ["R"] * (ref_units * unit) + side


def test_dummies_at_both_ends(drawn):
    fingers = drawn.info["fingers"]
    nets = drawn.info["strip_nets"]
    assert fingers[0] == fingers[-1] == DUMMY
    assert fingers.count(DUMMY) == 2
    assert nets[0] == nets[-1] == "B"
    assert nets[1] == nets[-2] == "S"
    assert len(drawn.info["row"].bulk_links) == 2


def test_gate_reaches_reference_drain(drawn):
    kit = load()
    gate = trace(drawn.cell, kit, "Metal3", drawn.terminal("IN").box)
    assert touches(gate["Metal2"], drawn.terminal("IN", "Metal2").box)
    assert not gate["Cont"].is_empty()
    for riser in drawn.terminals_of("IN", "Metal3"):
        assert touches(gate["Metal3"], riser.box)
    strips = [strip for strip, net in zip(drawn.info["strips"], drawn.info["strip_nets"]) if net == "IN"]
    assert strips
    for strip in strips:
        assert touches(gate["Metal1"], strip)


def test_output_and_source_apart_from_gate(drawn):
    kit = load()
    gate = trace(drawn.cell, kit, "Metal3", drawn.terminal("IN").box)
    for net in ("OUT", "S"):
        assert not touches(gate["Metal2"], drawn.terminal(net).box), net
    output = trace(drawn.cell, kit, "Metal2", drawn.terminal("OUT").box)
    assert output["Metal3"].is_empty()
    assert output["GatPoly"].is_empty()


def test_nets_mirror_symmetric(drawn):
    kit = load()
    axis = drawn.info["active"].center().x
    nets = {"IN": trace(drawn.cell, kit, "Metal3", drawn.terminal("IN").box),
            "S": trace(drawn.cell, kit, "Metal2", drawn.terminal("S").box),
            "OUT": trace(drawn.cell, kit, "Metal2", drawn.terminal("OUT").box)}
    for net, found in nets.items():
        for layer in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
            assert (mirrored(found[layer], axis) ^ found[layer]).is_empty(), (net, layer)


def test_drain_strips_equal_per_unit(drawn):
    unit = drawn.info["unit"]
    fingers = drawn.info["fingers"]
    nets = drawn.info["strip_nets"]
    first = fingers.index("O")
    counts = {}
    for start in range(first, len(fingers) - 1, unit):
        keys = set(fingers[start:start + unit])
        assert len(keys) == 1, start
        key = keys.pop()
        drain = "IN" if key == "R" else "OUT"
        inner = nets[start + 1:start + unit]
        counts.setdefault(key, set()).add(inner.count(drain))
        assert nets[start] == nets[start + unit] == "S"
    assert counts["R"] == counts["O"] == {unit // 2}


def test_tie_vias_at_least_pitch(drawn):
    vias = sorted({box.center().x for box in drawn.info["tie"]["vias"]})
    risers = sorted(riser.box.center().x for riser in drawn.terminals_of("IN", "Metal3"))
    pitch = 410
    assert len(vias) > 1
    assert all(right - left == pitch for left, right in zip(vias, vias[1:]))
    assert vias[0] - risers[0] < pitch and risers[-1] - vias[-1] < pitch
    track = drawn.terminal("IN", "Metal2").box
    for via in drawn.info["tie"]["vias"]:
        assert track.contains(via.p1) and track.contains(via.p2)


@pytest.mark.parametrize("width, rows, column_pitch", [(1.16, 1, 410), (3.0, 2, 410), (4.5, 3, 410), (5.0, 4, 480)])
def test_tie_rows_fill_track(layout, width, rows, column_pitch):
    drawn = build(layout, width=width)
    vias = drawn.info["tie"]["vias"]
    ys = sorted({box.center().y for box in vias})
    xs = sorted({box.center().x for box in vias})
    assert len(ys) == rows
    assert len(vias) == len(xs) * len(ys)
    assert all(high - low == 410 for low, high in zip(ys, ys[1:]))
    assert all(right - left == column_pitch for left, right in zip(xs, xs[1:]))
    track = drawn.terminal("IN", "Metal2").box
    assert ys[0] - 95 - track.bottom < 410 and track.top - ys[-1] - 95 < 410


def test_terminals(drawn):
    layers = {net: terminal.layer for net, terminal in drawn.terminals.items()}
    assert layers == {"IN": "Metal3", "OUT": "Metal2", "S": "Metal2", "B": "Metal1"}


@pytest.mark.parametrize("kind, implant, other", [("nmos", "pSD", "NWell"), ("pmos", "NWell", "pSD")])
def test_ring_of_kind(layout, kind, implant, other):
    drawn = build(layout, kind=kind)
    ring = layout.cell("dut_ring")
    regions = flat_regions(ring, load(), [implant, other])
    assert not regions[implant].is_empty()
    assert regions[other].is_empty()
    assert drawn.ring.kind == {"nmos": "ptap", "pmos": "ntap"}[kind]
    assert drawn.info["row"].cell.bbox().inside(drawn.ring.inner)


def test_without_ring(layout):
    drawn = build(layout, ring=False)
    assert drawn.ring is None
    assert drawn.cell.name == "dut"


# catalogue cells

@pytest.mark.parametrize("cell, kind", [("nmos_mirror", "nmos"), ("pmos_mirror", "pmos")])
def test_catalogue_mirror(catalogue, layout, cell, kind):
    drawn, ports = catalogue.CELLS[cell](layout)
    catalogue.label_pins(drawn, ports)
    assert drawn.kind == kind
    assert drawn.info["fingers"] == [DUMMY] + ["O"] * 4 + ["R"] * 2 + ["O"] * 4 + [DUMMY]
    assert drawn.info["polys"][0].width() == 500
    assert drawn.info["active"].height() == 2000
    assert set(ports) <= set(drawn.terminals)


@pytest.mark.parametrize("case, message", [
    ("mirror_not_diode.spice", "XMR must be diode-connected"),
    ("mirror_fraction.spice", "give no whole ratio in units of 2"),
    ("mirror_sizes_differ.spice", "fingers of XMR and XMO differ in size"),
    ("mirror_no_output.spice", "has no instance XMO"),
])
def test_catalogue_mirror_refuses_schematic(catalogue, layout, monkeypatch, tmp_path, case, message):
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / case, tmp_path / "cells" / "nmos_mirror.spice")
    monkeypatch.setattr(catalogue, "ROOT", tmp_path)
    with pytest.raises((SystemExit, ValueError), match=message):
        catalogue.CELLS["nmos_mirror"](layout)


def test_missing_tie_is_found(layout):
    spec = importlib.util.spec_from_file_location("mirror_no_tie", CASES / "mirror_no_tie.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    drawn = module.build(layout)
    gate = trace(drawn.cell, load(), "Metal3", drawn.terminal("IN").box)
    assert not gate["Metal3"].is_empty()
    assert not touches(gate["Metal2"], drawn.terminal("IN", "Metal2").box)
