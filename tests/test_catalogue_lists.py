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


def schematic_files(name):
    """Stems of the schematic files that a configuration's cells are read from."""
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    default = config.get("library", {}).get("schematic", "cells/{cell}.spice")
    return {(ROOT / cell.get("schematic", default).format(cell=cell["name"])).stem for cell in config["cell"]}


def test_every_list_names_the_same_cells(catalogue):
    schematics = {path.stem for path in (ROOT / "cells").glob("*.spice")} - schematic_files("lna")
    assert make_cells() == set(catalogue.CELLS) == signoff_cells() == schematics


def test_every_schematic_has_one_sign_off():
    schematics = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    catalogue, blocks = schematic_files("primitives"), schematic_files("lna")
    assert not catalogue & blocks
    assert catalogue | blocks == schematics


def test_every_lna_cell_is_a_subcircuit_of_its_file():
    from slatik.netlist import read_subcircuit
    config = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    for cell in config["cell"]:
        path = ROOT / cell.get("schematic", "cells/{cell}.spice").format(cell=cell["name"])
        ports = read_subcircuit(path, cell["name"]).ports
        assert ports == cell["ports"].split(), cell["name"]
