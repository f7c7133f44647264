import re
import tomllib

from tests.conftest import ROOT


def make_cells():
    match = re.search(r"^CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, "the Makefile has no CELLS line"
    return set(match.group(1).split())


def signoff_cells():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return {cell["name"] for cell in config["cell"]}


def test_every_list_names_the_same_cells(catalogue):
    schematics = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    assert make_cells() == set(catalogue.CELLS) == signoff_cells() == schematics
