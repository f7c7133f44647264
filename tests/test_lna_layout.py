"""layout/lna.py redraws lna_core from whatever sizes cells/lna.spice holds."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from slatik.layout.kit import load
from slatik.netlist import NetlistError
from tests.figures import ROOT, load_module

SCHEMATIC = ROOT / "cells" / "lna.spice"


@pytest.fixture(scope="module")
def lna():
    return load_module(ROOT / "layout" / "lna.py")


def gates(path, cell_name):
    """Fingers of a drawn device: the gate poly over its active, as (count, widths in um)."""
    layout = db.Layout()
    layout.read(str(path))
    kit = load()
    cell = layout.cell(cell_name)
    assert cell is not None, f"{path} holds no cell {cell_name}"
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("GatPoly"))))
    active = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("Activ"))))
    channels = (poly & active).merged()
    return channels.count(), sorted({round(box.bbox().height() / 1000, 3) for box in channels.each()})


def resized(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "lna.spice"
    path.write_text(text.replace(old, new))
    return path


def test_drawn_sizes_follow_the_schematic(lna, tmp_path):
    core = lna.build(str(SCHEMATIC))
    out = tmp_path / "lna_core.gds"
    core.layout.write(str(out))
    assert gates(out, "xm2_row") == (98, [2.0])
    assert gates(out, "xm1_row") == (135, [2.0])


def test_m2_resized_in_a_copy(lna, tmp_path):
    schematic = resized(tmp_path, "xm2 Y G2 X VSS sg13_lv_nmos w=196u l=0.13u ng=98",
                        "xm2 Y G2 X VSS sg13_lv_nmos w=255u l=0.13u ng=102")
    core = lna.build(str(schematic))
    out = tmp_path / "lna_core.gds"
    core.layout.write(str(out))
    count, widths = gates(out, "xm2_row")
    assert count == 102
    assert widths == [2.5]


def bodies(path, cell_name):
    """Lengths in um of the rppd bodies drawn in a cell."""
    layout = db.Layout()
    layout.read(str(path))
    kit = load()
    cell = layout.cell(cell_name)
    body = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("PolyRes")))).merged()
    return sorted(round(polygon.bbox().height() / 1000, 3) for polygon in body.each())


def test_unit_resistor_resized_in_a_copy(lna, tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text(re.sub(r"(xrf_\d s3 Y VSS rppd w=2u) l=4\.56u", r"\1 l=5.2u", SCHEMATIC.read_text()))
    out = tmp_path / "lna_core.gds"
    lna.build(str(SCHEMATIC)).layout.write(str(out))
    before = bodies(out, "xrf")
    lna.build(str(path)).layout.write(str(out))
    after = bodies(out, "xrf")
    assert len(before) == len(after) == 2
    assert [round(length - old, 3) for length, old in zip(after, before)] == [0.64, 0.64]


def test_a_device_the_floorplan_lacks_fails(lna, tmp_path):
    schematic = resized(tmp_path, "xms12 Z ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n",
                        "xms12 Z ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"
                        "xms13 Z ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n")
    with pytest.raises(NetlistError, match="xms13"):
        lna.build(str(schematic))


def test_a_device_missing_from_the_schematic_fails(lna, tmp_path):
    schematic = resized(tmp_path, "xms12 Z ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n", "")
    with pytest.raises(NetlistError, match="xms12"):
        lna.build(str(schematic))


def test_unequal_units_fail(lna, tmp_path):
    schematic = resized(tmp_path, "xr1_4 s1 VSS VSS rppd w=2u l=0.705u", "xr1_4 s1 VSS VSS rppd w=2u l=0.8u")
    with pytest.raises(NetlistError, match="differ in size"):
        lna.build(str(schematic))


def test_missing_schematic_fails(lna, tmp_path):
    with pytest.raises(NetlistError):
        lna.build(str(Path(tmp_path) / "none.spice"))
