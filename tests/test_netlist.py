from pathlib import Path

import pytest

from slatik.netlist import NetlistError, read_subcircuit, value_um

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def test_continued_line():
    circuit = read_subcircuit(CASES / "netlist_continued.spice", "two")
    assert circuit.ports == ["A", "B", "VSS"]
    first = circuit.instance("XM1")
    assert first.nodes == ["A", "B", "VSS", "VSS"]
    assert first.model == "sg13_lv_nmos"
    assert first.length_um("w") == 4.0
    assert circuit.instance("xm2").length_um("l") == pytest.approx(0.13)
    assert circuit.instance("XM2").length_um("w") == pytest.approx(2.0)


@pytest.mark.parametrize("text, value", [("0.13u", 0.13), ("130n", 0.13), ("2e-6", 2.0), ("1m", 1000.0)])
def test_lengths(text, value):
    assert value_um(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["2uu", "", "u2", "two"])
def test_garbled_length(text):
    with pytest.raises(NetlistError):
        value_um(text)


@pytest.mark.parametrize("case, name, message", [
    ("absent.spice", "two", "no netlist"),
    ("netlist_continued.spice", "three", "has no subcircuit"),
    ("netlist_garbled.spice", "bad", "cannot read line"),
    ("netlist_unclosed.spice", "open", "has no .ends"),
])
def test_bad_input_fails(case, name, message):
    with pytest.raises(NetlistError, match=message):
        read_subcircuit(CASES / case, name)


def test_missing_parameter():
    circuit = read_subcircuit(CASES / "netlist_continued.spice", "two")
    with pytest.raises(NetlistError, match="has no nf"):
        circuit.instance("XM1").length_um("nf")


@pytest.mark.parametrize("cell", sorted(path.stem for path in (ROOT / "cells").glob("*.spice")))
def test_catalogue_schematics_read(cell):
    circuit = read_subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    assert circuit.ports
