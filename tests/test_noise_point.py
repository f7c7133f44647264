"""The noise model on the LNA's own schematic against ngspice .noise, and the reader of its operating point."""
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from slatik.sizing import point
from slatik.sizing.noise import BOLTZMANN, T0
from tests.figures import simulate

LIMIT_DB = 0.5
# parts of at least this F - 1 are held to ngspice one by one
PART_FLOOR = 0.05
PART_TOLERANCE = 0.15
POINTS = [("tt", 1), ("tt", 2), ("ss_hot_low", 1), ("ss_hot_low", 2)]


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    folder = tmp_path_factory.mktemp("point")
    known = point.corners()

    def one(job):
        corner, band = job
        return point.compare(known[corner], band, folder / f"{corner}_b{band}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(one, POINTS))
    return {(item.corner, item.band): item for item in found}


@pytest.fixture(scope="module")
def bench():
    """The noise bench's figures through signoff at both corners."""
    return {corner: simulate("signoff/lna.toml", "noise", [corner], ("nf_b1_db", "nf_b2_db"),
                             options=("--schematic", "--samples", "0"), missed_rows=True)[corner]
            for corner in ("tt", "ss_hot_low")}


@pytest.mark.parametrize("corner, band", POINTS)
def test_point_deck_is_the_noise_bench(comparisons, bench, corner, band):
    # the deck that feeds the model runs the bench's own circuit at the same corner
    simulated, _ = comparisons[corner, band].worst()
    assert simulated == pytest.approx(bench[corner][f"nf_b{band}_db"], abs=0.01)


@pytest.mark.parametrize("corner, band", POINTS)
def test_model_against_noise_bench(comparisons, bench, corner, band):
    _, modelled = comparisons[corner, band].worst()
    measured = bench[corner][f"nf_b{band}_db"]
    print(f"{corner} b{band}: model {modelled:.3f} dB, noise bench {measured:.3f} dB, "
          f"difference {modelled - measured:+.3f} dB")
    assert modelled == pytest.approx(measured, abs=LIMIT_DB)


@pytest.fixture(scope="module")
def sp_bench():
    names = ("s21_b1_db", "s11_b1_db", "s21_b2_db", "s11_b2_db")
    return {corner: simulate("signoff/lna.toml", "sp", [corner], names, options=("--schematic", "--samples", "0"),
                             missed_rows=True)[corner]
            for corner in ("tt", "ss_hot_low")}


@pytest.mark.parametrize("corner, band", POINTS)
def test_model_match_against_sp_bench(comparisons, sp_bench, corner, band):
    # the network that refers the noise also carries the signal: its S21 and S11 against .sp
    gain, reflection = comparisons[corner, band].match()
    print(f"{corner} b{band}: model S21 {gain:.3f} dB S11 {reflection:.3f} dB, sp bench "
          f"{sp_bench[corner][f's21_b{band}_db']:.3f} and {sp_bench[corner][f's11_b{band}_db']:.3f} dB")
    assert gain == pytest.approx(sp_bench[corner][f"s21_b{band}_db"], abs=0.5)
    assert reflection == pytest.approx(sp_bench[corner][f"s11_b{band}_db"], abs=1.0)


@pytest.mark.parametrize("corner, band", POINTS)
def test_each_large_part_against_ngspice(comparisons, corner, band):
    item = comparisons[corner, band]
    record, lna = item.records[1], item.models[1]
    terms = {name: value / (4 * BOLTZMANN * T0 * point.RS) for name, value in lna.terms().items()}
    large = {name: value for name, value in record.parts.items() if value >= PART_FLOOR and name not in ("rs", "bias")}
    # every part that the model holds and that ngspice finds large
    assert {"m2", "m1", "r1", "m12", "r12", "m3", "rf", "m4", "m10", "m6", "header"} <= set(large)
    for name, value in large.items():
        assert terms[name] == pytest.approx(value, rel=PART_TOLERANCE), name


def test_real_model_reads_low(comparisons):
    # the model with real admittances and Z held, as it stood before the band, reads near 1.7 dB low at tt
    item = comparisons["tt", 1]
    simulated, _ = item.worst()
    plain = max(point.real_model(lna).noise_figure_db() for lna in item.models)
    assert simulated - plain > 1.5


# reading the operating point

def test_printed_missing_twice_or_garbled():
    with pytest.raises(point.PointError, match="printed m2_gm 0 times"):
        point.read_printed("", ["m2_gm"])
    with pytest.raises(point.PointError, match="printed m2_gm 2 times"):
        point.read_printed("m2_gm = 1\nm2_gm = 2\n", ["m2_gm"])
    with pytest.raises(point.PointError, match="cannot read m2_gm"):
        point.read_printed("m2_gm = nan\n", ["m2_gm"])
    with pytest.raises(point.PointError, match="cannot read m2_gm"):
        point.read_printed("m2_gm = 2.1e-0x\n", ["m2_gm"])


def device_values(name, **change):
    values = {f"{name}_{figure}": 0.0 for figure in point.FIGURES}
    values.update({f"{name}_gm": 0.02, f"{name}_sid": 4 * BOLTZMANN * 300.15 * 0.8 * 0.02})
    values.update({f"{name}_{key}": value for key, value in change.items()})
    return values


def test_device_by_hand():
    # sid = 4kT 0.8 gm; rg = 1 ohm adds 4kT rg gm^2, 0.02 to gamma; sfl / f at 1 GHz adds 4kT 0.0004, 0.02 more
    kt4 = 4 * BOLTZMANN * 300.15
    values = device_values("m2", rg=1.0, sfl=kt4 * 0.02 * 0.02 * 1e9, cgg=10e-15, cgsol=3e-15, cgdol=2e-15,
                           cjs=4e-15, cjd=5e-15, css=6e-15, cdd=1e-15, cgs=7e-15, csg=8e-15, cdg=9e-15)
    device = point.device(values, "m2", 300.15, 1e9)
    assert device.gamma == pytest.approx(0.84)
    # overlaps join the gate's row and column, junctions the source's and drain's own
    assert device.cgg == pytest.approx(15e-15)
    assert device.css == pytest.approx(13e-15)
    assert device.cdd == pytest.approx(8e-15)
    assert device.cgs == pytest.approx(10e-15)
    assert device.csg == pytest.approx(11e-15)
    assert device.cdg == pytest.approx(11e-15)
    assert device.cgd == pytest.approx(2e-15)


def test_device_not_conducting():
    with pytest.raises(point.PointError, match="not conducting"):
        point.device(device_values("m2", gm=0.0), "m2", 300.15, 1e9)


def test_corners_are_the_locked_ones():
    known = point.corners()
    assert set(known) == {"tt", "ss_hot_low", "ss_cold_low", "ff_cold_high", "ff_hot_high"}
    hot = known["ss_hot_low"]
    assert (hot.process, hot.vdd, hot.temperature, hot.res, hot.cap) == ("ss", 1.14, 85.0, "wcs", "wcs")
    assert known["tt"].header() == (".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n"
                                    ".lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")


def test_corners_missing_or_garbled(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(point.PointError, match="names no corner"):
        point.corners(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(point.PointError, match="cannot be read"):
        point.corners(garbled)


def test_deck_keeps_the_circuit_and_drops_saves(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nvdd vdd 0 {vdd}\n.save v(rfout)\nxdut a b lna\n.control\nprint x\n.endc\n.end\n")
    text = point.deck(point.corners()["tt"], 2, bench=bench)
    assert text.startswith("* title at tt, band 2")
    assert "xdut a b lna" in text and ".save" not in text and "print x" not in text
    assert "alterparam band=1" in text
    assert "noise v(rfout) vs lin 3 2.4e+09 2.48e+09 1" in text
    no_control = tmp_path / "plain.sp"
    no_control.write_text("* title\nr1 a 0 1\n.end\n")
    with pytest.raises(point.PointError, match="has no .control block"):
        point.deck(point.corners()["tt"], 1, bench=no_control)


# reading ngspice's noise of each part

def raw(names, rows, count=None, points=None):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{position}\t{name}\tvoltage-density" for position, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xdut.xcore.xm2.nsg13_lv_nmos",
         "onoise_n.xdut.xcore.xm2.nsg13_lv_nmos_idid", "onoise_n.xdut.xcore.xr1_1.nr1",
         "onoise_n.xdut.xcore.xr1_2.nr1", "onoise_n.xdut.xbias.xmpl2.nsg13_lv_pmos",
         "onoise_n.xdut.xbias.xmb1.nsg13_lv_nmos", "onoise_rs", "onoise_spectrum"]
PARTS = {"xcore.xm2": "m2", "xcore.xr1_1": "r1", "xcore.xr1_2": "r1"}


def test_contributions_by_hand(tmp_path):
    # gain 2: a part's output noise v refers to (v/2)^2 / (4 k T0 50); pick v so that each part is a round F - 1
    unit = math.sqrt(4 * BOLTZMANN * T0 * 50)
    inputs = unit * math.sqrt(1 + 0.5 + 0.2 + 0.03 + 0.01)
    row = [1.84e9, inputs, 2 * unit * math.sqrt(0.5), 1.0, 2 * unit * math.sqrt(0.12), 2 * unit * math.sqrt(0.08),
           2 * unit * math.sqrt(0.03), 2 * unit * math.sqrt(0.01), 2 * unit, 2 * inputs]
    path = tmp_path / "noise.raw"
    path.write_text(raw(NAMES, [row]))
    record, = point.contributions(path, PARTS)
    assert record.frequency == 1.84e9
    assert record.factor == pytest.approx(1.74)
    # a device's own generators are not counted twice, a resistor's units sum into it, and parts outside the
    # model sum under bias
    assert record.parts == pytest.approx({"m2": 0.5, "r1": 0.2, "bias": 0.04, "rs": 1.0})


@pytest.mark.parametrize("names, missing", [
    ({**PARTS, "xcore.xm1": "m1"}, "xdut.xcore.xm1"),
    ({**PARTS, "xcore.xr1_3": "r1"}, "xdut.xcore.xr1_3"),
    ({"xm2": "m2"}, "xdut.xm2"),
], ids=["device", "unit", "flat_path"])
def test_part_not_in_the_record_fails(tmp_path, names, missing):
    row = [1.84e9, 2e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1e-10, 1e-10, 1e-9, 4e-9]
    path = tmp_path / "noise.raw"
    path.write_text(raw(NAMES, [row]))
    with pytest.raises(point.PointError, match=f"holds no noise of {missing}$"):
        point.contributions(path, names)


def test_parts_follow_the_schematic():
    names = point.parts()
    assert names["xcore.xm2"] == "m2" and names["xcore.xms11"] == "header"
    assert [path for path, name in names.items() if name == "r1"] == [f"xcore.xr1_{unit}" for unit in range(1, 5)]
    assert [path for path, name in names.items() if name == "rf"] == ["xcore.xrf_1", "xcore.xrf_2"]
    assert names["xcore.xri1"] == "line_g1" and names["xcore.xrzs"] == "sense"
    assert "rf" not in point.parts(without=("rf",)).values()


def test_resistance_by_its_units():
    assert point.resistance(point.SCHEMATIC, "xcore.xrf") == \
        "1 / (1 / @n.xdut.xcore.xrf_1.nr1[r_dc] + 1 / @n.xdut.xcore.xrf_2.nr1[r_dc])"
    assert point.resistance(point.SCHEMATIC, "xcore.xrzb") == " + ".join(
        f"@n.xdut.xcore.xrzb_{unit}.nr1[r_dc]" for unit in range(1, 5))
    assert point.resistance(point.SCHEMATIC, "xcore.xrzs") == "@n.xdut.xcore.xrzs.nr1[r_dc]"


def renamed(tmp_path, old, new):
    text = point.SCHEMATIC.read_text()
    assert text.count(old) == 1
    schematic = tmp_path / "lna.spice"
    schematic.write_text(text.replace(old, new))
    return schematic


@pytest.mark.parametrize("old, new, message", [
    ("\nxm4 ", "\nxm4r ", "no instance xcore.xm4 below lna"),
    ("\nxrf_2 ", "\nxrf_3 ", "the units of xrf in lna_core are not numbered 1 to 2"),
    ("\nxcd2 ", "\nxcd2r ", "no capacitor xcore.xcd2 below lna"),
    ("\nxms11 s6 ENB VDD VDD sg13_lv_pmos", "\nxms11 s6 ENB VDD VSS sg13_lv_nmos", "is sg13_lv_nmos, not sg13_lv_pmos"),
], ids=["device", "unit", "capacitor", "kind"])
def test_part_that_is_not_found_fails_before_ngspice(tmp_path, old, new, message):
    schematic = renamed(tmp_path, old, new)
    with pytest.raises(point.PointError, match=message):
        point.run(point.corners()["tt"], 1, tmp_path / "run", schematic=schematic)
    assert not (tmp_path / "run" / "point.sp").exists()


def test_command_fails_on_a_renamed_device(tmp_path, capsys):
    schematic = renamed(tmp_path, "\nxm4 ", "\nxm4r ")
    assert point.main(["--corner", "tt", "--folder", str(tmp_path / "runs"), "--schematic", str(schematic),
                       "--workers", "1"]) == 1
    assert "no instance xcore.xm4 below lna" in capsys.readouterr().err


@pytest.mark.parametrize("mangle, message", [
    (lambda text: text.replace("Values:\n", ""), "has no Values section"),
    (lambda text: text.replace("No. Variables: 10", "No. Variables: 11"), "lists 10 variables, where its header gives 11"),
    (lambda text: text.replace("\t1e-09\n", "\tx\n", 1), "cannot read 'x'"),
    (lambda text: text + "\t1e-09\n", "holds 12 values, where 1 points of 10 variables need 11"),
    (lambda text: text.replace(" 0\t1840000000.0", " 1\t1840000000.0"), "point 0 is numbered '1'"),
    (lambda text: text.replace("\t2\tonoise", "2 onoise"), "cannot read the variable line"),
    (lambda text: text.replace("inoise_spectrum", "inoise"), "holds no inoise_spectrum"),
    (lambda text: text.replace("onoise_rs", "onoise_rsx"), "no noise of the source resistor"),
])
def test_noise_record_garbled(tmp_path, mangle, message):
    row = [1.84e9, 2e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1e-10, 1e-10, 1e-9, 4e-9]
    path = tmp_path / "noise.raw"
    path.write_text(mangle(raw(NAMES, [row])))
    with pytest.raises(point.PointError, match=message):
        point.contributions(path, PARTS)


def test_noise_record_not_finite_or_not_positive(tmp_path):
    row = [1.84e9, 2e-9, float("nan"), 1e-9, 1e-9, 1e-9, 1e-10, 1e-10, 1e-9, 4e-9]
    path = tmp_path / "noise.raw"
    path.write_text(raw(NAMES, [row]))
    with pytest.raises(point.PointError, match="holds 'nan'"):
        point.contributions(path, PARTS)
    row = [1.84e9, 0.0, 1e-9, 1e-9, 1e-9, 1e-9, 1e-10, 1e-10, 1e-9, 4e-9]
    path.write_text(raw(NAMES, [row]))
    with pytest.raises(point.PointError, match="not positive"):
        point.contributions(path, PARTS)


def test_noise_record_missing(tmp_path):
    with pytest.raises(point.PointError, match="no noise record"):
        point.contributions(tmp_path / "none.raw", PARTS)


def test_unknown_corner_fails(capsys):
    assert point.main(["--corner", "nocorner"]) == 2
    assert "no corner nocorner" in capsys.readouterr().err


def test_run_fails_on_a_broken_schematic(tmp_path):
    broken = tmp_path / "lna.spice"
    broken.write_text(".subckt lna RFIN RFOUT EN BAND IBIAS VDD VSS\nrx RFIN RFOUT 50\n.ends lna\n")
    with pytest.raises(point.PointError):
        point.run(point.corners()["tt"], 1, tmp_path / "run", schematic=broken)
