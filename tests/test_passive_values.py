"""ladder_dc and mim_ac on the extracted passive cells, against a hand calculation from the kit's sheet values."""
import os
import re
from pathlib import Path

import pytest

from tests.figures import ROOT, draw_catalogue, simulate

CONFIG = "tests/cases/passives.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CORNERS = {"tt": "typ", "ss_hot_low": "wcs", "ff_cold_high": "bcs"}
LADDER = ("i_ladder_ua", "r_unit_ohm", "tap_error_uv")
MIM = ("c_top_pf", "c_bottom_pf")


def corner_parameter(path, section, name):
    """A parameter of one .LIB section of a kit corner file, a number or a product of numbers."""
    if not path.is_file():
        raise FileNotFoundError(f"no corner file {path}")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".LIB":
            inside = words[1] == section
        elif words and words[0].upper() == ".ENDL":
            inside = False
        elif inside:
            match = re.match(rf"\s*\.param\s+{name}\s*=\s*(.+)$", line)
            if match:
                value = 1.0
                for factor in match.group(1).split("*"):
                    try:
                        value *= float(factor)
                    except ValueError:
                        raise ValueError(f"cannot read {name} in {path}: {line!r}") from None
                return value
    raise ValueError(f"{path} has no {name} in section {section}")


def unit_size(cell, prefix):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^{prefix}\S* .* w=([0-9.]+)u l=([0-9.]+)u", text, re.MULTILINE)
    if not match:
        raise ValueError(f"cells/{cell}.spice has no {prefix} unit with w and l")
    return float(match.group(1)), float(match.group(2))


@pytest.fixture(scope="module")
def figures():
    folder = ROOT / "build" / "cases" / "passives"
    for cell in ("rppd_ladder", "mim_cap"):
        draw_catalogue(cell, folder)
    return {
        "ladder_dc": simulate(CONFIG, "ladder_dc", list(CORNERS), LADDER),
        "mim_ac": simulate(CONFIG, "mim_ac", list(CORNERS), MIM),
    }


@pytest.mark.parametrize("corner", CORNERS)
def test_ladder_unit_against_sheet(figures, corner):
    width, length = unit_size("rppd_ladder", "XR")
    sheet = corner_parameter(MODELS / "cornerRES.lib", f"res_{CORNERS[corner]}", "rsh_rppd")
    # the body alone; the heads add a few percent
    assert figures["ladder_dc"][corner]["r_unit_ohm"] == pytest.approx(sheet * length / width, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_ladder_current(figures, corner):
    vdd = {"tt": 1.2, "ss_hot_low": 1.14, "ff_cold_high": 1.26}[corner]
    ladder = figures["ladder_dc"][corner]
    assert ladder["i_ladder_ua"] == pytest.approx(vdd / (8 * ladder["r_unit_ohm"]) * 1e6, rel=1e-3)


def test_ladder_corners_in_order(figures):
    units = {corner: figures["ladder_dc"][corner]["r_unit_ohm"] for corner in CORNERS}
    assert units["ff_cold_high"] < units["tt"] < units["ss_hot_low"]


@pytest.mark.parametrize("corner", CORNERS)
def test_mim_against_area(figures, corner):
    width, length = unit_size("mim_cap", "XC")
    units = len(re.findall(r"^XC", (ROOT / "cells" / "mim_cap.spice").read_text(), re.MULTILINE))
    area = corner_parameter(MODELS / "cornerCAP.lib", f"cap_{CORNERS[corner]}", "cap_carea")
    hand = units * width * length * area * 1e12
    mim = figures["mim_ac"][corner]
    assert mim["c_top_pf"] == pytest.approx(hand, rel=0.02)
    assert mim["c_bottom_pf"] == pytest.approx(hand, rel=0.02)


def test_bottom_plate_carries_more_substrate(figures):
    # the bottom plate lies nearer the substrate than the top plate
    for corner in CORNERS:
        mim = figures["mim_ac"][corner]
        assert mim["c_bottom_pf"] > mim["c_top_pf"]


def test_corner_parameter_product(tmp_path):
    path = tmp_path / "corner.lib"
    path.write_text(".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n")
    assert corner_parameter(path, "cap_bcs", "cap_carea") == pytest.approx(1.35e-15)


@pytest.mark.parametrize("text, message", [
    (".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n", "no cap_carea in section cap_bcs"),
    (".LIB cap_bcs\n.param cap_carea = 0.9*x\n.ENDL cap_bcs\n", "cannot read cap_carea"),
    ("", "no cap_carea in section cap_bcs"),
])
def test_corner_parameter_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "corner.lib"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        corner_parameter(path, "cap_bcs", "cap_carea")


def test_corner_file_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        corner_parameter(tmp_path / "none.lib", "cap_typ", "cap_carea")
