"""Schematic copies of the noise-contribution study, its decks, and the check that the servo holds Z."""
import pytest

from slatik.netlist import NetlistError, instance_at, read_subcircuit
from slatik.sizing import contributions
from slatik.sizing.point import SCHEMATIC, PointError, corners

SMALL = """* small
.subckt amp IN OUT VDD VSS
xm1 OUT IN s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xr1 s1 VSS VSS rppd w=1u l=2u
xr2 IN OUT VSS rppd w=1u l=4u
xr3 s1 mid VSS rppd w=1u l=3u
xm2 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends amp
"""


@pytest.fixture
def small(tmp_path):
    path = tmp_path / "amp.spice"
    path.write_text(SMALL)
    return read_subcircuit(path, "amp")


@pytest.fixture(scope="module")
def lna():
    """The subcircuit of lna's signal path, of which the variants are copies."""
    return read_subcircuit(SCHEMATIC, instance_at(SCHEMATIC, "lna", contributions.CORE).model)


def nodes(subcircuit):
    return {node.lower() for instance in subcircuit.instances for node in instance.nodes}


# schematic copies

def test_short_joins_the_first_node_to_the_second(small):
    shorted = contributions.short(small, "xr3")
    assert [instance.name for instance in shorted.instances] == ["xm1", "xr1", "xr2", "xm2"]
    assert shorted.instance("xm1").nodes == ["OUT", "IN", "mid", "VSS"]
    assert shorted.instance("xr1").nodes == ["mid", "VSS", "VSS"]
    assert "s1" not in nodes(shorted)
    # the original is left as it was
    assert small.instance("xm1").nodes == ["OUT", "IN", "s1", "VSS"]


def test_short_of_a_port_fails(small):
    with pytest.raises(NetlistError, match="node IN is a port"):
        contributions.short(small, "xr2")


def test_short_of_a_missing_resistor_fails(small):
    with pytest.raises(NetlistError, match="no instance xr9"):
        contributions.short(small, "xr9")


UNITS = """* units
.subckt amp IN OUT VDD VSS
xm1 OUT IN s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xr1_1 s1 VSS VSS rppd w=2u l=1u
xr1_2 s1 VSS VSS rppd w=2u l=1u
xr2_1 s1 m1 VSS rppd w=0.5u l=10u
xr2_2 m1 m2 VSS rppd w=0.5u l=10u
xr2_3 m2 mid VSS rppd w=0.5u l=10u
xm2 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends amp
"""


def test_short_takes_every_unit(tmp_path):
    path = tmp_path / "amp.spice"
    path.write_text(UNITS)
    amp = read_subcircuit(path, "amp")
    shorted = contributions.short(amp, "xr2")
    assert [instance.name for instance in shorted.instances] == ["xm1", "xr1_1", "xr1_2", "xm2"]
    assert shorted.instance("xr1_2").nodes == ["mid", "VSS", "VSS"]
    assert {"s1", "m1", "m2"}.isdisjoint(nodes(shorted))
    assert contributions.short(amp, "xr1").instance("xm1").nodes == ["OUT", "IN", "VSS", "VSS"]
    path.write_text(UNITS.replace("xr2_2 m1 m2", "xr2_2 m1 m9"))
    with pytest.raises(NetlistError, match="no instance xr2 or units of it"):
        contributions.short(read_subcircuit(path, "amp"), "xr2")


def test_remove_needs_every_instance(small):
    assert [instance.name for instance in contributions.remove(small, ("xr3", "XM2")).instances] == \
        ["xm1", "xr1", "xr2"]
    with pytest.raises(NetlistError, match="no instance xm3"):
        contributions.remove(small, ("xr3", "xm3"))


def test_netlist_reads_back_the_same(small, tmp_path):
    path = tmp_path / "copy.spice"
    path.write_text(contributions.netlist(small))
    assert read_subcircuit(path, "amp") == small


def test_rf_shorted_puts_m3s_source_on_y(lna):
    shorted = contributions.variant(lna, "no_rf")
    assert shorted.instance("xm3").nodes == ["VDD", "G3", "Y", "VSS"]
    for name in ("xrf", "xrf_1", "xrf_2"):
        with pytest.raises(NetlistError, match=f"no instance {name}"):
            shorted.instance(name)
    assert "s3" not in nodes(shorted)
    # Rf is drawn as two units in parallel, and both go
    assert len(shorted.instances) == len(lna.instances) - 2


def test_branch_removed_keeps_its_bias_replica(lna, tmp_path):
    removed = contributions.variant(lna, "no_m10_m11")
    assert len(removed.instances) == len(lna.instances) - len(contributions.BRANCH)
    assert {"d10", "g10"}.isdisjoint(nodes(removed))
    for name in ("xm5", "xm6"):
        removed.instance(name)
    # the copy replaces the signal path alone, so the replica in lna_bias stays as drawn
    path = tmp_path / "lna.spice"
    path.write_text(contributions.replace_subcircuit(SCHEMATIC.read_text(), removed))
    assert read_subcircuit(path, lna.name) == removed
    assert read_subcircuit(path, "lna_bias") == read_subcircuit(SCHEMATIC, "lna_bias")
    assert read_subcircuit(path, "lna") == read_subcircuit(SCHEMATIC, "lna")
    for name in ("xmpl10", "xmb10", "xms7"):
        instance_at(path, "lna", f"xbias.{name}")


def test_replace_of_a_missing_subcircuit_fails(small):
    with pytest.raises(NetlistError, match="no whole subcircuit amp"):
        contributions.replace_subcircuit(SCHEMATIC.read_text(), small)


def test_decks_read_their_nets_where_the_schematic_has_them(tmp_path):
    contributions.paths(SCHEMATIC)
    lines = contributions.operating_lines()
    assert "let z_v = v(xdut.z)" in lines and "let zref_v = v(xdut.xbias.zref)" in lines
    assert "let y_v = v(xdut.xcore.y)" in lines and "let vg6_v = v(xdut.vg6)" in lines
    assert "let id6_a = @n.xdut.xcore.xm6.nsg13_lv_pmos[ids]" in lines


@pytest.mark.parametrize("old, new, message", [
    (" Y ", " Y2 ", "no net xcore.y below lna: subcircuit lna_core has no net y"),
    ("\nxm6 ", "\nxm6r ", "no instance xcore.xm6 below lna"),
    (" ZREF ", " ZREF2 ", "no net xbias.zref below lna: subcircuit lna_bias has no net zref"),
], ids=["y", "m6", "zref"])
def test_net_or_device_that_is_not_found_fails(tmp_path, old, new, message):
    text = SCHEMATIC.read_text()
    assert old in text
    schematic = tmp_path / "lna.spice"
    schematic.write_text(text.replace(old, new))
    with pytest.raises(PointError, match=message):
        contributions.run("as_is", corners()["tt"], 1, schematic, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_net_named_by_its_port_fails(tmp_path, monkeypatch):
    # Z is a port of lna_core, so ngspice has no xdut.xcore.z
    monkeypatch.setitem(contributions.NETS, "z_v", "xcore.z")
    with pytest.raises(PointError, match="ngspice names net xcore.z below lna z"):
        contributions.paths(SCHEMATIC)


def test_command_fails_on_a_renamed_device(tmp_path, capsys):
    text = SCHEMATIC.read_text()
    schematic = tmp_path / "lna.spice"
    schematic.write_text(text.replace("\nxm6 ", "\nxm6r "))
    assert contributions.main(["--folder", str(tmp_path / "runs"), "--schematic", str(schematic), "--corner", "tt",
                               "--workers", "1"]) == 1
    assert "no instance xcore.xm6 below lna" in capsys.readouterr().err


def test_as_is_and_unknown_variant(lna):
    assert contributions.variant(lna, "as_is") is lna
    with pytest.raises(ValueError, match="no variant no_m3"):
        contributions.variant(lna, "no_m3")


# decks

def test_noise_deck_runs_one_band_without_saves(tmp_path):
    text = contributions.noise_deck(corners()["ss_hot_low"], 2, tmp_path / "lna.spice")
    assert ".lib cornerMOSlv.lib mos_ss\n" in text and ".temp 85\n" in text
    assert f".include {tmp_path / 'lna.spice'}\n" in text
    assert ".save" not in text
    assert "alterparam band=1\n" in text and "noise v(rfout) vs lin 3 2.4e+09 2.48e+09 1\n" in text
    assert "write parts.raw all\n" in text
    assert "print z_v zref_v vg6_v y_v id6_a\n" in text


def test_sp_deck_runs_one_band(tmp_path):
    text = contributions.sp_deck(corners()["tt"], 1, tmp_path / "lna.spice")
    assert "alterparam band=0\n" in text and "sp lin 3 1.8e+09 1.88e+09 1\n" in text
    assert "vin rfin 0 dc 0 ac 1 portnum 1 z0 50\n" in text


def test_deck_of_a_bench_without_control_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\nr1 a 0 50\n.end\n")
    with pytest.raises(PointError, match="no .control block"):
        contributions.noise_deck(corners()["tt"], 1, tmp_path / "lna.spice", bench=bench)


# Z held by the servo

def result(variant, z, corner="tt", band=1):
    return contributions.Result(variant, corner, band, 7.0, 13.0, -12.0, z, 0.58, 0.4, 0.55, 1e-3, 4.0, {})


@pytest.mark.parametrize("step", [0.0101, -0.0101], ids=["above", "below"])
def test_z_just_past_the_limit_misses(step):
    drawn, moved = result("as_is", 0.62), result("no_m10_m11", 0.62 + step)
    assert contributions.z_misses([drawn, moved]) == [moved]
    assert contributions.z_misses([moved, drawn]) == [moved]


@pytest.mark.parametrize("step", [0.0099, -0.0099], ids=["above", "below"])
def test_z_just_inside_the_limit_holds(step):
    assert contributions.z_misses([result("as_is", 0.62), result("no_m10_m11", 0.62 + step)]) == []


def test_z_is_held_against_its_own_point():
    items = [result("as_is", 0.62, band=1), result("as_is", 0.60, band=2),
             result("no_m10_m11", 0.621, band=1), result("no_m10_m11", 0.621, band=2)]
    assert contributions.z_misses(items) == [items[3]]


def test_z_without_a_run_as_drawn_fails():
    with pytest.raises(PointError, match="no run as drawn at ss_hot_low b2"):
        contributions.z_misses([result("as_is", 0.62), result("no_rf", 0.62, "ss_hot_low", 2)])


def test_tables_place_each_variant_in_its_column():
    items = [contributions.Result(name, "tt", 1, nf, 13.0 + nf, -12.0 - nf, 0.62, 0.58, 0.4, 0.55, 1e-3, nf + 1,
                                  {"m2": nf / 10, **({"m10": 0.2} if name != "no_m10_m11" else {})})
             for name, nf in (("no_m10_m11", 3.0), ("as_is", 1.0), ("no_rf", 2.0))]
    figures, _, parts = contributions.tables(items).split("\n\n")
    assert figures.splitlines()[3].split() == ["tt", "b1", "1.00", "2.00", "3.00", "14.00", "15.00", "16.00",
                                               "-13.00", "-14.00", "-15.00"]
    rows = {line.split()[0]: line for line in parts.splitlines()[3:-1]}
    assert rows["M2"].split() == ["M2", "0.100", "0.200", "0.300"]
    # a part that a copy lacks is left blank in its column
    assert rows["M10"].split() == ["M10", "0.200", "0.200"] and len(rows["M10"]) < len(rows["M2"])
    assert rows["F"].split() == ["F", "-", "1", "1.000", "2.000", "3.000"]
