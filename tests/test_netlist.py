from pathlib import Path

import pytest

from slatik.netlist import (NetlistError, instance_at, net_at, read_subcircuit, resistor_units, subcircuit_at, units_at,
                            value_um)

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


# resistors held as units

UNITS = CASES / "netlist_units.spice"


def inner(tmp_path, old=None, new=None):
    text = UNITS.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "units.spice"
    path.write_text(text)
    return read_subcircuit(path, "inner")


@pytest.mark.parametrize("name, count, width, length, join, ends", [
    ("xr1", 1, 0.5, 3.66, "single", ("A", "VSS")),
    ("xr2", 3, 2.0, 0.705, "parallel", ("A", "B")),
    ("xr3", 3, 0.5, 71.03, "series", ("B", "C")),
], ids=["single", "parallel", "series"])
def test_units_read(tmp_path, name, count, width, length, join, ends):
    units = resistor_units(inner(tmp_path), name)
    assert (units.count, units.join, units.ends, units.bulk) == (count, join, ends, "VSS")
    assert (units.width, units.length) == (pytest.approx(width), pytest.approx(length))
    assert [unit.name for unit in units.instances] == ([name] if count == 1 else
                                                        [f"{name}_{number}" for number in range(1, count + 1)])


def test_units_in_the_order_of_their_numbers(tmp_path):
    # the file's order does not matter; the chain runs from unit 1
    text = UNITS.read_text()
    first = "xr3_1 B s1 VSS rppd w=0.5u l=71.03u\n"
    path = tmp_path / "units.spice"
    path.write_text(text.replace(first, "").replace("xm1 C A", first + "xm1 C A"))
    units = resistor_units(read_subcircuit(path, "inner"), "xr3")
    assert [unit.name for unit in units.instances] == ["xr3_1", "xr3_2", "xr3_3"] and units.ends == ("B", "C")


@pytest.mark.parametrize("old, new, name, message", [
    (None, None, "xr7", "has no resistor xr7 or units xr7_1"),
    ("xr2_2 A B VSS rppd w=2u l=0.705u", "xr2_2 A B VSS rppd w=2u l=0.71u", "xr2", "the units of xr2 differ in size"),
    ("xr2_3 A B VSS rppd w=2u", "xr2_3 A B VSS rppd w=1u", "xr2", "the units of xr2 differ in size"),
    ("xr3_1 B s1 VSS rppd w=0.5u l=71.03u", "xr3_1 B s1 VSS rppd w=0.5u l=71.035u", "xr3",
     "the units of xr3 differ in size"),
    ("xr3_2 s1 s2", "xr3_2 s9 s2", "xr3", "neither all in parallel nor one series chain"),
    ("xr3_3 s2 C", "xr3_3 s2 s1", "xr3", "do not form one chain"),
    ("xr2_2 A B", "xr2_2 B A", "xr2", "the series units of xr2 do not form one chain"),
    ("xr3_2 s1 s2 VSS rppd w=0.5u l=71.03u\nxr3_3 s2 C", "xr3_2 s1 B", "xr3",
     "the series units of xr3 do not form one chain"),
    ("xr2_3 ", "xr2_4 ", "xr2", "not numbered 1 to 3"),
    ("xr1 A VSS", "xr2 A B", "xr2", "not numbered 1 to 4"),
    ("xr2_2 A B VSS rppd w=2u l=0.705u", "xr2_2 A B VSS rppd w=2u l=0.7o5u", "xr2", "cannot read the length"),
    ("xr2_2 A B VSS rppd w=2u l=0.705u", "xr2_2 A B VSS rppd w=2u", "xr2", "instance xr2_2 has no l"),
    ("xr2_2 A B VSS rppd", "xr2_2 A B VSS rhigh", "xr2", "not rppd alone"),
    ("xr2_2 A B VSS rppd", "xr2_2 A B VDD rppd", "xr2", "do not share one substrate net"),
], ids=["missing", "unequal_l", "unequal_w", "unequal_series", "broken_chain", "closed_chain", "reversed", "loop",
        "numbering", "plain_beside_units", "garbled_length", "no_length", "model", "substrate"])
def test_bad_units_fail(tmp_path, old, new, name, message):
    with pytest.raises(NetlistError, match=message):
        resistor_units(inner(tmp_path, old, new), name)


def test_lna_low_value_resistors_as_drawn():
    # R1, R12 and Rf keep the schematic's w and l on each unit, w shared out; xrzb its l shared out in series
    core = read_subcircuit(ROOT / "cells" / "lna.spice", "lna_core")
    found = {name: resistor_units(core, name) for name in ("xr1", "xr12", "xrf", "xrzb")}
    assert {name: (units.count, units.width, units.join) for name, units in found.items()} == {
        "xr1": (4, 2.0, "parallel"), "xr12": (2, 2.0, "parallel"), "xrf": (2, 2.0, "parallel"),
        "xrzb": (4, 0.5, "series")}
    assert found["xrzb"].length * 4 == pytest.approx(284.12) and found["xrzb"].ends == ("ZS", "VSS")


# paths below a top subcircuit

def test_instance_and_units_at_a_path():
    assert instance_at(UNITS, "top", "xinner.xm1").model == "sg13_lv_nmos"
    assert instance_at(UNITS, "top", "xr9").length_um("l") == pytest.approx(5.0)
    assert subcircuit_at(UNITS, "top", "xinner").name == "inner" and subcircuit_at(UNITS, "top").name == "top"
    units, paths = units_at(UNITS, "top", "xinner.xr3")
    assert units.join == "series" and paths == ["xinner.xr3_1", "xinner.xr3_2", "xinner.xr3_3"]


@pytest.mark.parametrize("call, message", [
    (lambda: instance_at(UNITS, "top", "xinner.xm9"), "no instance xinner.xm9 below top: subcircuit inner has no "
                                                      "instance xm9"),
    (lambda: instance_at(UNITS, "top", "xm1"), "no instance xm1 below top: subcircuit top has no instance xm1"),
    (lambda: instance_at(UNITS, "top", "xinner.xm1.xm1"), "no path xinner.xm1 below top, at top.xinner: .*has no "
                                                          "subcircuit sg13_lv_nmos"),
    (lambda: instance_at(UNITS, "nosuch", "xr9"), "has no subcircuit nosuch"),
    (lambda: units_at(UNITS, "top", "xinner.xr7"), "no resistor xinner.xr7 below top"),
], ids=["instance", "level", "through_a_device", "top", "units"])
def test_path_that_is_not_found_fails(call, message):
    with pytest.raises(NetlistError, match=message):
        call()


@pytest.mark.parametrize("path, name", [
    ("xinner.s1", "xinner.s1"), ("xinner.c", "mid"), ("mid", "mid"), ("xinner.C", "mid"),
], ids=["inner", "port", "top", "case"])
def test_net_as_ngspice_names_it(path, name):
    assert net_at(UNITS, "top", path) == name


@pytest.mark.parametrize("path, message", [
    ("xinner.s9", "no net xinner.s9 below top: subcircuit inner has no net s9"),
    ("xinner.b", "net xinner.b is on port B of top, which is named outside it"),
    ("xouter.s1", "no net xouter.s1 below top: subcircuit top has no instance xouter"),
    ("s1", "subcircuit top has no net s1"),
], ids=["missing", "top_port", "instance", "level"])
def test_net_that_is_not_found_fails(path, message):
    with pytest.raises(NetlistError, match=message):
        net_at(UNITS, "top", path)


def test_capacitor_units(tmp_path):
    from slatik.netlist import capacitor_units, read_text
    good = read_text(".subckt c A B\nxc_1 A B cap_cmim w=5u l=5u\nxc_2 A B cap_cmim w=5u l=5u\n.ends c\n", "c")
    assert [unit.name for unit in capacitor_units(good, "xc")] == ["xc_1", "xc_2"]
    single = read_text(".subckt c A B\nxc A B cap_cmim w=5u l=5u\n.ends c\n", "c")
    assert len(capacitor_units(single, "xc")) == 1
    for text, reason in (("xc_1 A B cap_cmim w=5u l=5u\nxc_2 A B cap_cmim w=6u l=5u", "differ in size"),
                         ("xc_1 A B cap_cmim w=5u l=5u\nxc_2 B A cap_cmim w=5u l=5u", "in parallel"),
                         ("xc_1 A B cap_cmim w=5u l=5u\nxc_3 A B cap_cmim w=5u l=5u", "numbered"),
                         ("xc_1 A B rppd w=5u l=5u", "cap_cmim"),
                         ("xd A B cap_cmim w=5u l=5u", "no capacitor")):
        subcircuit = read_text(f".subckt c A B\n{text}\n.ends c\n", "c")
        with pytest.raises(NetlistError, match=reason):
            capacitor_units(subcircuit, "xc")
