import pytest

from slatik.check import saturation
from slatik.check.saturation import Margin
from slatik.ngspice import NgspiceError, batch
from slatik.sizing.point import PointError, corners
from tests.figures import ROOT, read_printed

SCHEMATIC = ROOT / "cells" / "lna.spice"


def margins(volts=0.2, device="m1", band=2):
    """Every device at 0.2 V at both bands, except device at band."""
    return [Margin(name, label, volts if (name, label) == (device, band) else 0.2)
            for label in saturation.BANDS for name in saturation.DEVICES]


def printed(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def every_value(bands=(1, 2)):
    return {f"{name}_margin_b{band}": f"{0.1 + index / 100:.6e}"
            for band in bands for index, name in enumerate(saturation.DEVICES)}


def run_main(monkeypatch, tmp_path, outcome, rows="", names=("tt",)):
    def check(*arguments):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(saturation, "check", check)
    pending = tmp_path / "pending"
    pending.write_text(rows)
    arguments = ["--folder", str(tmp_path / "runs"), "--pending", str(pending)]
    for name in names:
        arguments += ["--corner", name]
    return saturation.main(arguments)


# limit

@pytest.mark.parametrize("volts, code", [(0.0499, 1), (0.0501, 0)], ids=["49.9_mV", "50.1_mV"])
def test_limit(monkeypatch, tmp_path, capsys, volts, code):
    assert run_main(monkeypatch, tmp_path, {"tt": margins(volts, "m4")}) == code
    output = capsys.readouterr()
    assert f"saturation_margin_mv = {volts * 1e3:.1f} (M4, tt, BAND high)" in output.out
    assert ("below 50 mV" in output.err) == (code == 1)


# picks

@pytest.mark.parametrize("order", [(0.040, 0.060), (0.060, 0.040)])
def test_least_in_both_orders(order):
    found = saturation.least([Margin("m1", 1, order[0]), Margin("m2", 1, order[1])])
    assert found.volts == 0.040
    assert found.device == ("m1" if order[0] < order[1] else "m2")


@pytest.mark.parametrize("order", [(0.030, 0.045), (0.045, 0.030)])
def test_worst_corner_in_both_orders(order):
    results = {"tt": margins(order[0], "m4"), "ss_hot_low": margins(order[1], "m1", band=1)}
    corner, found = saturation.worst(results)
    assert found.volts == 0.030
    assert (corner, found.device) == (("tt", "m4") if order[0] < order[1] else ("ss_hot_low", "m1"))


def test_nothing_to_judge_fails():
    with pytest.raises(PointError, match="no saturation margin"):
        saturation.least([])
    with pytest.raises(PointError, match="no corner was measured"):
        saturation.worst({})


# reading ngspice's output

def test_control_names_each_device_and_band():
    lines = saturation.control(2)
    assert lines[-1].split()[1:] == [f"{name}_margin_b2" for name in saturation.DEVICES]
    assert ("let m6_margin_b2 = abs(@n.xdut.xcore.xm6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xm6.nsg13_lv_pmos[vdss])"
            in lines)


def test_read_every_value():
    found = saturation.read(printed(every_value()), [1, 2])
    assert len(found) == 2 * len(saturation.DEVICES)
    assert Margin("m12", 2, pytest.approx(0.12)) in found


@pytest.mark.parametrize("edit, message", [
    (lambda values: values.pop("m4_margin_b2"), "printed m4_margin_b2 0 times"),
    (lambda values: values.update(m4_margin_b1="4.1e-0x"), "cannot read m4_margin_b1"),
    (lambda values: values.update(m4_margin_b1="nan"), "cannot read m4_margin_b1"),
], ids=["missing", "garbled", "nan"])
def test_bad_value_fails(edit, message):
    values = every_value()
    edit(values)
    with pytest.raises(PointError, match=message):
        saturation.read(printed(values), [1, 2])


def test_value_printed_twice_fails():
    with pytest.raises(PointError, match="printed m8_margin_b1 2 times"):
        saturation.read(printed(every_value()) + "m8_margin_b1 = 1.0e-01\n", [1, 2])


@pytest.mark.parametrize("results, message", [
    ({}, "no margins at tt"),
    ({"tt": margins()[1:]}, "not every device at every band once"),
    ({"tt": margins() + margins()[:1]}, "not every device at every band once"),
], ids=["corner", "device", "twice"])
def test_incomplete_results_fail(monkeypatch, tmp_path, capsys, results, message):
    assert run_main(monkeypatch, tmp_path, results, "check:saturation_margin   listed\n") == 1
    assert message in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert saturation.main(["--folder", str(tmp_path), "--corner", "nocorner"]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


def test_limits_without_corners_fail(tmp_path, capsys):
    limits = tmp_path / "lna.limits.toml"
    limits.write_text('kind = "analog"\n')
    assert saturation.main(["--folder", str(tmp_path), "--limits", str(limits)]) == 1
    assert "names no corner" in capsys.readouterr().err


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(PointError, match="no schematic"):
        saturation.run(corners()["tt"], tmp_path, tmp_path / "none.spice")


def renamed(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert text.count(old) == 1
    schematic = tmp_path / "lna.spice"
    schematic.write_text(text.replace(old, new))
    return schematic


def test_renamed_device_fails(tmp_path, capsys):
    schematic = renamed(tmp_path, "\nxm4 ", "\nxm4r ")
    with pytest.raises(PointError, match="no instance xcore.xm4 below lna: subcircuit lna_core has no instance xm4"):
        saturation.run(corners()["tt"], tmp_path / "run", schematic)
    assert not (tmp_path / "run" / "saturation.sp").exists()
    assert saturation.main(["--folder", str(tmp_path / "runs"), "--corner", "tt", "--schematic", str(schematic)]) == 1
    assert "saturation: tt: " in capsys.readouterr().err

    # ngspice, given the deck all the same, finds no such device either
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "saturation.sp").write_text(saturation.deck(corners()["tt"], schematic))
    with pytest.raises(NgspiceError, match="no such device or model name n.xdut.xcore.xm4.nsg13_lv_nmos"):
        batch(folder, "saturation.sp", 300)
    # and prints no line at all for the devices of that band
    with pytest.raises(PointError, match="printed m1_margin_b1 0 times"):
        saturation.read((folder / "saturation.out").read_text(), [1, 2])


@pytest.mark.parametrize("old, new, message", [
    ("\nxcore RFIN", "\nxsignal RFIN", "no path xcore below lna, at lna: subcircuit lna has no instance xcore"),
    ("\nxm6 Z VG6 s6 VDD sg13_lv_pmos", "\nxm6 Z VG6 s6 VSS sg13_lv_nmos", "xcore.xm6 below lna is sg13_lv_nmos, "
                                                                         "not sg13_lv_pmos"),
], ids=["subcircuit", "kind"])
def test_device_off_its_path_fails(tmp_path, old, new, message):
    with pytest.raises(PointError, match=message):
        saturation.run(corners()["tt"], tmp_path / "run", renamed(tmp_path, old, new))


# pending rule

def test_listed_miss_passes(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, {"tt": margins(0.021)}, "check:saturation_margin   reason\n") == 0
    assert "check:saturation_margin is listed in" in capsys.readouterr().err


def test_unlisted_miss_fails(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, {"tt": margins(0.021)}, "check:loop_margin   reason\n") == 1
    error = capsys.readouterr().err
    assert "M1 keeps 21.0 mV at tt and BAND high, below 50 mV" in error and "is listed" not in error


def test_listed_pass_says_so(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, {"tt": margins(0.060)}, "check:*   reason\n") == 0
    assert "still lists check:saturation_margin" in capsys.readouterr().err


def test_run_error_fails_while_listed(monkeypatch, tmp_path, capsys):
    error = PointError("tt: ngspice failed on saturation.sp: exit 1")
    assert run_main(monkeypatch, tmp_path, error, "check:saturation_margin   reason\n") == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_missing_pending_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(saturation, "check", lambda *arguments: {"tt": margins()})
    assert saturation.main(["--corner", "tt", "--pending", str(tmp_path / "none")]) == 1


# the LNA at tt

def test_lna_at_tt_against_the_operating_point_deck(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("check:saturation_margin   reason\n")
    assert saturation.main(["--folder", str(tmp_path / "runs"), "--corner", "tt", "--pending", str(pending)]) == 0
    table = capsys.readouterr().out
    found = saturation.read((tmp_path / "runs" / "tt" / "saturation.out").read_text(), [1, 2])

    operating = tmp_path / "lna_op"
    operating.mkdir()
    deck = (ROOT / "benches" / "lna_op.sp").read_text()
    (operating / "lna_op.sp").write_text(deck.replace("../../cells/lna.spice", str(SCHEMATIC)))
    reference = read_printed(batch(operating, "lna_op.sp", 120),
                             [f"{name}_margin_v" for name in saturation.DEVICES])

    # the same Vds - Vdsat on the same circuit, so they agree to ngspice's seven printed digits
    for margin in found:
        if margin.band == 1:
            expected = reference[f"{margin.device}_margin_v"]
            print(f"{margin.device}: {margin.volts * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
            assert margin.volts == pytest.approx(expected, rel=1e-6), margin.device
    lowest = saturation.least([margin for margin in found if margin.band == 1])
    rows = [line.split()[:4] for line in table.splitlines()]
    assert ["tt", "low", lowest.device.upper(), f"{lowest.volts * 1e3:.1f}"] in rows
