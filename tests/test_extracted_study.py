"""Parsing of the layout study: decks with the extracted lna_core, run reports, figures and capacitance."""
import pytest

from slatik.bench import extracted
from slatik.bench.extracted import StudyError
from slatik.parasitics import couplings, neighbours, spice_number, wiring_capacitance

TIME_REPORT = """\tCommand being timed: "stdbuf -oL ngspice -b run.sp"
\tUser time (seconds): 38.61
\tElapsed (wall clock) time (h:mm:ss or m:ss): {wall}
\tMaximum resident set size (kbytes): {memory}
\tExit status: {status}
"""

CELLS = """* cells
.subckt lna_core RFIN RFOUT VSS
xc RFIN X cap_cmim w=10u l=10u
xm X G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends lna_core

.subckt lna RFIN RFOUT VSS
xcore RFIN RFOUT VSS lna_core
.ends lna
"""

EXTRACTED = """* lna_core, extracted
.subckt lna_core RFIN RFOUT VSS
X0 RFIN__a x__b cap_cmim l=10u w=10u
Rw0 x__b x__c 1.5
Cw0 x__b VSS 2e-15
.ends lna_core
"""


def report(wall="0:39.53", memory="424196", status="0"):
    return TIME_REPORT.format(wall=wall, memory=memory, status=status)


def test_usage_read():
    usage = extracted.read_usage(report())
    assert usage.seconds == pytest.approx(39.53)
    assert usage.megabytes == pytest.approx(424196 / 1024)
    assert extracted.read_usage(report(wall="1:02:03")).seconds == pytest.approx(3723)


@pytest.mark.parametrize("text, message", [
    (report().replace("Elapsed", "Spent"), "no wall time"),
    (report().replace("Maximum resident", "Largest resident"), "no peak memory"),
    (report(wall="soon"), "cannot read"),
    (report(memory="lots"), "cannot read"),
    (report(status="1"), "exited with status 1"),
    ("", "no wall time"),
])
def test_usage_garbled(text, message):
    with pytest.raises(StudyError, match=message):
        extracted.read_usage(text)


def test_figures_read_last_of_each():
    text = "Doing analysis\ns21_b1_db = 1.4e+01\nS11_B1_DB = -13.4\ns21_b1_db = 13.9\n"
    assert extracted.read_figures(text) == {"s21_b1_db": 13.9, "s11_b1_db": -13.4}


@pytest.mark.parametrize("text, message", [
    ("s21_b1_db = fourteen\n", "cannot read"),
    ("nf_b1_db = nan\n", "is nan"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "prints no figure"),
    ("", "prints no figure"),
])
def test_figures_garbled(text, message):
    with pytest.raises(StudyError, match=message):
        extracted.read_figures(text)


def test_ngspice_errors_found():
    assert extracted.ngspice_errors("Error on line 3\nfine\n") == ["Error on line 3"]
    assert extracted.ngspice_errors("Error = 3\n") == []


def test_subcircuit_replaced():
    text = extracted.replace_subcircuit(CELLS, "lna_core", EXTRACTED)
    assert "Rw0 x__b x__c 1.5" in text
    assert "sg13_lv_nmos" not in text
    assert text.count(".ends lna_core") == 1
    assert ".subckt lna RFIN RFOUT VSS" in text


@pytest.mark.parametrize("cells, replacement, message", [
    (CELLS, EXTRACTED.replace("RFIN RFOUT VSS", "RFOUT RFIN VSS", 1), "ports of lna_core differ"),
    (CELLS.replace("lna_core", "lna_top"), EXTRACTED, "0 subcircuits named lna_core"),
    (CELLS + CELLS, EXTRACTED, "2 subcircuits named lna_core"),
    (CELLS, "* nothing\n", "0 subcircuits named lna_core"),
])
def test_subcircuit_not_replaced(cells, replacement, message):
    with pytest.raises(StudyError, match=message):
        extracted.replace_subcircuit(cells, "lna_core", replacement)


def test_lumped_chosen_nets():
    pairs = {("vss", "x"): 2.0, ("g", "x"): 1.0, ("g", "vss"): 5.0, ("net_1", "x"): 0.5}
    text, total, left = extracted.lumped(CELLS, "lna_core", pairs, ("X",))
    assert total == pytest.approx(3.0)
    assert left == pytest.approx(0.5)
    assert "clump0 g x 1f" in text and "clump1 vss x 2f" in text
    assert "g vss" not in text
    assert text.index("clump1") < text.index(".ends lna_core")
    _, every, _ = extracted.lumped(CELLS, "lna_core", pairs, ())
    assert every == pytest.approx(8.0)


@pytest.mark.parametrize("nets, message", [(("Y",), "has no net y"), (("RFOUT",), "no capacitance of rfout")])
def test_lumped_refused(nets, message):
    with pytest.raises(StudyError, match=message):
        extracted.lumped(CELLS, "lna_core", {("vss", "x"): 2.0}, nets)


def write_sweep(path, rows, header="frequency s21_db"):
    path.write_text(header + "\n" + "".join(f" {frequency:.6e} {gain:.6e}\n" for frequency, gain in rows))
    return path


def test_peak_read(tmp_path):
    path = write_sweep(tmp_path / "peak_b1.txt", [(1.0e9, 10.0), (1.8e9, 14.2), (2.0e9, 14.3), (2.2e9, 13.0)])
    assert extracted.read_peak(path) == (pytest.approx(2.0), pytest.approx(14.3))
    path = write_sweep(tmp_path / "peak_b1.txt", [(1.0e9, 10.0), (1.8e9, 14.3), (2.0e9, 14.2), (2.2e9, 13.0)])
    assert extracted.read_peak(path) == (pytest.approx(1.8), pytest.approx(14.3))


@pytest.mark.parametrize("rows, header, message", [
    ([(1.0e9, 15.0), (1.8e9, 14.2), (2.2e9, 13.0)], "frequency s21_db", "greatest at the sweep's edge"),
    ([(1.0e9, 10.0), (1.8e9, 14.2), (2.2e9, 15.0)], "frequency s21_db", "greatest at the sweep's edge"),
    ([(1.0e9, 10.0), (1.8e9, 14.2)], "frequency s21_db", "too few"),
    ([(1.0e9, 10.0), (1.8e9, 14.2), (2.2e9, 13.0)], "frequency gain", "header"),
])
def test_peak_refused(tmp_path, rows, header, message):
    with pytest.raises(StudyError, match=message):
        extracted.read_peak(write_sweep(tmp_path / "peak.txt", rows, header))


def test_peak_garbled_or_missing(tmp_path):
    path = tmp_path / "peak.txt"
    path.write_text("frequency s21_db\n 1e9 10\n 2e9 twelve\n 3e9 9\n")
    with pytest.raises(StudyError, match="cannot read"):
        extracted.read_peak(path)
    with pytest.raises(StudyError, match="no sweep"):
        extracted.read_peak(tmp_path / "none.txt")


def test_peak_deck_sweeps_both_bands():
    deck = "* sp\n.param band=0\n.control\nset num_threads=1\nsp lin 3 1.8e9 1.88e9 1\n.endc\n.end\n"
    text = extracted.peak_deck(deck)
    assert text.count("wrdata peak_b") == 2
    assert "alterparam band=1" in text and "sp lin 3 " not in text
    with pytest.raises(StudyError, match="no control script"):
        extracted.peak_deck("* sp\n.end\n")


@pytest.mark.parametrize("value, met", [(11.99, False), (12.01, True)])
def test_verdict_at_a_least(value, met):
    assert extracted.verdict(value, [("s21_b1", 12, None)]) == f"s21_b1 {'met' if met else 'missed'}"


@pytest.mark.parametrize("value, met", [(-9.99, False), (-10.01, True)])
def test_verdict_at_a_greatest(value, met):
    assert extracted.verdict(value, [("s11_b1", None, -10)]) == f"s11_b1 {'met' if met else 'missed'}"


def test_limits_read_from_the_specification():
    found = extracted.limits()
    assert ("s21_b1", 12, None) in found["s21_b1_db"]
    assert ("nf_b1_stretch (stretch)", None, 5) in found["nf_b1_db"]
    assert all(not name.endswith("_mismatch") for rows in found.values() for name, _, _ in rows)


def make_run(folder, bench, corner, variant, log, time=report()):
    run = folder / bench / corner / variant
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (run / "time.log").write_text(time)
    return run


def test_tables_from_runs(tmp_path):
    make_run(tmp_path, "sp", "tt", "schematic", "s21_b1_db = 14.2\n", report(wall="0:01.50", memory="102400"))
    make_run(tmp_path, "sp", "tt", "extracted", "s21_b1_db = 11.9\n", report(wall="0:45.00", memory="409600"))
    figures, failures = extracted.figure_table(tmp_path, [("sp", "tt")])
    assert not failures
    assert "14.2" in figures and "11.9" in figures and "-2.3" in figures and "s21_b1 missed" in figures
    usage = extracted.usage_table(tmp_path, [("sp", "tt")])
    assert "1.5" in usage and "45.0" in usage and " 30.0 " in usage and "400" in usage


def test_tables_refuse_unlike_runs(tmp_path):
    make_run(tmp_path, "sp", "tt", "schematic", "s21_b1_db = 14.2\ns11_b1_db = -13\n")
    make_run(tmp_path, "sp", "tt", "extracted", "s21_b1_db = 11.9\n")
    table, failures = extracted.figure_table(tmp_path, [("sp", "tt")])
    assert failures == ["sp at tt: the variants print different figures"]
    assert "(failed)" in table and "11.9" not in table


def test_tables_refuse_failed_or_missing_runs(tmp_path):
    make_run(tmp_path, "sp", "tt", "schematic", "s21_b1_db = 14.2\n")
    make_run(tmp_path, "sp", "tt", "extracted", "Error: no such vector s_2_1\ns21_b1_db = 11.9\n")
    table, failures = extracted.figure_table(tmp_path, [("sp", "tt")])
    assert len(failures) == 1 and "ngspice failed: Error: no such vector" in failures[0]
    assert "(failed)" in table
    _, failures = extracted.figure_table(tmp_path, [("sp", "ss_hot_low")])
    assert len(failures) == 2 and all("has not run" in failure for failure in failures)
    (tmp_path / "sp" / "tt" / "schematic" / "time.log").unlink()
    with pytest.raises(StudyError, match="no time log"):
        extracted.usage_table(tmp_path, [("sp", "tt")])


def test_post_script_must_have_run(tmp_path):
    make_run(tmp_path, "enable", "tt", "schematic", "s21_db = 14.2\n")
    with pytest.raises(StudyError, match="post script has not run"):
        extracted.figures_of(tmp_path / "enable" / "tt" / "schematic")
    (tmp_path / "enable" / "tt" / "schematic" / "post.log").write_text("enable: no waveform file\nexit = 1\n")
    with pytest.raises(StudyError, match="post script failed"):
        extracted.figures_of(tmp_path / "enable" / "tt" / "schematic")
    (tmp_path / "enable" / "tt" / "schematic" / "post.log").write_text("t_en_ns = 133\nexit = 0\n")
    assert extracted.figures_of(tmp_path / "enable" / "tt" / "schematic")["t_en_ns"] == 133


def test_spice_numbers():
    assert spice_number("0.83143f") == pytest.approx(0.83143e-15)
    assert spice_number("2.6489e-15") == pytest.approx(2.6489e-15)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3F") == pytest.approx(3e-15)
    for word in ("one", "f", "1.2.3", ""):
        with pytest.raises(ValueError):
            spice_number(word)


def test_capacitance_by_net(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text("C0 x__a VSS 2f\nC1 X__b y__c 1e-15\nC2 x__a x__b 5f\nC3 VSS y 0.5f\nR0 x__a x__b 3\n")
    assert couplings(netlist) == {("vss", "x"): pytest.approx(2.0), ("x", "y"): pytest.approx(1.0),
                                  ("vss", "y"): pytest.approx(0.5)}
    assert wiring_capacitance(netlist, ("X", "Y")) == {"X": pytest.approx(3.0), "Y": pytest.approx(1.5)}
    assert list(neighbours(netlist, "Y")) == ["x", "vss"]
    assert list(neighbours(netlist, "X")) == ["vss", "y"]


def kit_coefficients():
    from slatik.layout_study import magic_tech, read_coefficients
    return read_coefficients(magic_tech())


def test_coefficients_of_the_kit():
    coefficients = kit_coefficients()
    assert coefficients.area["Metal4"] == pytest.approx(8.948)
    assert coefficients.perimeter["TopMetal1"] == pytest.approx(37.383)
    assert coefficients.overlap["Metal5", "Metal4"] == pytest.approx(67.225)
    assert coefficients.sidewall["Metal4"] == (pytest.approx(49.526), pytest.approx(0.004))


@pytest.mark.parametrize("text, message", [
    ("variants ()\n defaultareacap allm1 metal1 35.0\n", "no nominal capacitance for Metal1"),
    ("variants (lvs)\n", "no nominal capacitance section"),
])
def test_coefficients_refused(tmp_path, text, message):
    from slatik.layout_study import StudyError as LayoutStudyError, read_coefficients
    path = tmp_path / "extract.tech"
    path.write_text(text)
    with pytest.raises(LayoutStudyError, match=message):
        read_coefficients(path)
    with pytest.raises(LayoutStudyError, match="no Magic tech file"):
        read_coefficients(tmp_path / "none.tech")


def test_hand_capacitance_of_two_wires_and_a_crossing():
    import klayout.db as db

    from slatik.layout_study import hand_capacitance
    coefficients = kit_coefficients()
    # A and B on Metal4, 10 x 2 um at 1 um apart; C on Metal5 crosses A over 2 x 2 um
    drawn = {"Metal4": {"A": db.Region(db.Box(0, 0, 10000, 2000)), "B": db.Region(db.Box(0, 3000, 10000, 5000))},
             "Metal5": {"C": db.Region(db.Box(4000, -3000, 6000, 2000))}}
    ground, pairs = hand_capacitance(drawn, "A", coefficients)
    assert ground == pytest.approx((20 * 8.948 + 24 * 29.083) * 1e-3)
    assert pairs["B"] == pytest.approx(10 * 49.526 / (1 + 0.004) * 1e-3)
    assert pairs["C"] == pytest.approx(4 * 67.225 * 1e-3)
    ground, pairs = hand_capacitance(drawn, "C", coefficients)
    assert ground == pytest.approx((6 * 7.136 + 14 * 27.527) * 1e-3)
    assert pairs == {"A": pytest.approx(4 * 67.225 * 1e-3), "B": 0.0}


def test_capacitors_left_out():
    text = extracted.without_capacitors(EXTRACTED + "Cw1 g__a VSS 1e-15\n", ("X",))
    assert "Cw0" not in text and "Cw1" in text and "Rw0" in text
    assert "Cw1" not in extracted.without_capacitors(EXTRACTED + "Cw1 g__a VSS 1e-15\n")
    with pytest.raises(StudyError, match="no capacitor of y"):
        extracted.without_capacitors(EXTRACTED, ("Y",))


def test_wiring_resistors_shorted():
    text = extracted.shorted(EXTRACTED + "Rfloat0 net_1 0 1e15\n")
    assert "Rw0 x__b x__c 0.001" in text and "Rfloat0 net_1 0 1e15" in text
    with pytest.raises(StudyError, match="no wiring resistor of vss"):
        extracted.shorted(EXTRACTED, ("VSS",))


DECK = "* sp at tt\n.lib models mos_tt\n.option seed=1 \n.temp 27\n.include cells.spice\n.end\n"


def test_variants_named():
    pairs = {("vss", "x"): 2.0}
    deck, text, note = extracted.variant_text("lump:X", CELLS, EXTRACTED, pairs, DECK)
    assert "clump0 vss x 2f" in text and note.startswith("lumped = 2") and deck == DECK
    _, text, _ = extracted.variant_text("noc:X", CELLS, EXTRACTED, pairs, DECK)
    assert "Rw0" in text and "Cw0" not in text and "sg13_lv_nmos" not in text
    _, text, _ = extracted.variant_text("nor", CELLS, EXTRACTED, pairs, DECK)
    assert "Rw0 x__b x__c 0.001" in text and "Cw0" in text
    deck, text, _ = extracted.variant_text("klu", CELLS, EXTRACTED, pairs, DECK)
    assert ".option seed=1 \n.options klu\n.temp 27" in deck and "Rw0 x__b x__c 1.5" in text
    only = EXTRACTED.replace("Rw0 x__b x__c 1.5\n", "")
    deck, text, _ = extracted.variant_text("c", CELLS, EXTRACTED, pairs, DECK, only)
    assert deck == DECK and "Cw0" in text and "Rw0" not in text
    with pytest.raises(StudyError, match="no capacitance-only netlist"):
        extracted.variant_text("c", CELLS, EXTRACTED, pairs, DECK)
    with pytest.raises(StudyError, match="no .option line"):
        extracted.variant_text("klu", CELLS, EXTRACTED, pairs, "* sp\n.end\n")
    for name in ("lump", "lump:", "short:X", "extracted", "klu:X"):
        with pytest.raises(StudyError, match="unknown variant"):
            extracted.variant_text(name, CELLS, EXTRACTED, pairs, DECK)
    assert extracted.folder_name("lump:X,Y,Z") == "lump_XYZ"


def test_finished_runs_kept(tmp_path):
    run = make_run(tmp_path, "sp", "tt", "extracted", "s21_b1_db = 1\n")
    (run / "run.sp").write_text("deck")
    (run / "cells.spice").write_text("cells")
    assert extracted.finished(run, "deck", "cells")
    assert not extracted.finished(run, "deck", "other cells")
    (run / "time.log").write_text("")
    assert not extracted.finished(run, "deck", "cells")
    assert not extracted.finished(tmp_path / "none", "deck", "cells")


def test_post_figures_alone(tmp_path):
    run = make_run(tmp_path, "kick", "tt", "extracted", "No. of Data Rows : 5054\n")
    (run / "post.log").write_text("ring_db = -98.3\nexit = 0\n")
    assert extracted.figures_of(run) == {"ring_db": -98.3}
    (run / "post.log").write_text("exit = 0\n")
    with pytest.raises(StudyError, match="prints no figure"):
        extracted.figures_of(run)


def test_report_fails_on_a_failed_run(tmp_path, capsys):
    make_run(tmp_path, "sp", "tt", "schematic", "s21_b1_db = 14.2\n")
    make_run(tmp_path, "sp", "tt", "extracted", "Error: singular matrix\n")
    assert extracted.main(["--report", "--folder", str(tmp_path), "--cases", "sp:tt"]) == 1
    captured = capsys.readouterr()
    assert "(failed)" in captured.out and "singular matrix" in captured.err
    (tmp_path / "sp" / "tt" / "extracted" / "run.log").write_text("s21_b1_db = 11.9\n")
    assert extracted.main(["--report", "--folder", str(tmp_path), "--cases", "sp:tt"]) == 0
