import re
import tomllib

from tests.conftest import ROOT


def make_cells():
    match = re.search(r"^CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, "the Makefile has no CELLS line"
    return set(match.group(1).split())


def signoff_cells(name="primitives"):
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    return {cell["name"] for cell in config["cell"]}


def test_every_list_names_the_same_cells(catalogue):
    schematics = {path.stem for path in (ROOT / "cells").glob("*.spice")} - signoff_cells("lna")
    assert make_cells() == set(catalogue.CELLS) == signoff_cells() == schematics


def test_every_schematic_has_one_sign_off():
    schematics = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    catalogue, blocks = signoff_cells(), signoff_cells("lna")
    assert not catalogue & blocks
    assert catalogue | blocks == schematics
