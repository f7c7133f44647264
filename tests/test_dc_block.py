"""The LNA's DC blocks by the kit's cap_cmim model at cap_typ, against the value the LNA description gives."""
import re

import pytest

from slatik.netlist import instance_at
from tests.figures import ROOT
from tests.test_noise_model import run_ngspice

DECK = ROOT / "tests" / "cases" / "dc_block.sp"


@pytest.mark.parametrize("block", ["xcin", "xcout"])
def test_deck_sizes_as_schematic(block):
    instance = instance_at(ROOT / "cells" / "lna.spice", "lna", f"xcore.{block}")
    match = re.search(r"^xc \S+ \S+ cap_cmim w=(\S+) l=(\S+)\s*$", DECK.read_text(), re.MULTILINE)
    assert match, "dc_block.sp has no cap_cmim xc with w and l"
    assert instance.model == "cap_cmim"
    assert instance.params["w"] == match.group(1)
    assert instance.params["l"] == match.group(2)


def test_block_value(tmp_path):
    assert run_ngspice(DECK, tmp_path, ["c_pf"])["c_pf"] == pytest.approx(8.79, abs=0.005)
