"""The LNA's DC blocks by the kit's cap_cmim model at cap_typ, against the value the LNA description gives."""
import re

import pytest

from slatik.netlist import capacitor_units, subcircuit_at
from tests.figures import ROOT
from tests.test_noise_model import run_ngspice

DECK = ROOT / "tests" / "cases" / "dc_block.sp"


@pytest.mark.parametrize("block", ["xcin", "xcout"])
def test_deck_sizes_as_schematic(block):
    units = capacitor_units(subcircuit_at(ROOT / "cells" / "lna.spice", "lna", "xcore"), block)
    found = re.findall(r"^xc_\d+ \S+ \S+ cap_cmim w=(\S+) l=(\S+)\s*$", DECK.read_text(), re.MULTILINE)
    assert found, "dc_block.sp has no cap_cmim units xc_N with w and l"
    assert [(unit.params["w"], unit.params["l"]) for unit in units] == found


def test_block_value(tmp_path):
    assert run_ngspice(DECK, tmp_path, ["c_pf"])["c_pf"] == pytest.approx(8.80, abs=0.005)
