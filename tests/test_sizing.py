import re
import shutil
import sqlite3
from dataclasses import replace
from pathlib import Path

import pytest

from slatik.sizing import optimise, runner
from slatik.sizing.optimise import Knob, Row, Settings, SizingError, Target

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the path")


# the stand-in: a divider whose output must stay at 0.6 V or more at every supply, drawing the least power.
# 4 / (r + 4) >= 0.6 at 1.0 V holds for r <= 2.67 kohm, so r = 2 kohm is the optimum and r = 3 the best infeasible.
class Divider:
    objective = ("power_mw",)
    supplies = {"low": 1.0, "mid": 1.2, "high": 1.4}

    def __init__(self, deck=CASES / "divider.sp", start=1):
        self.text = Path(deck).read_text()
        self.rows = (Row("vout", "vout", "min", 0.6, 0.1),)
        self.start = {"r1_k": start}

    def jobs(self, key, values, folder, corner_names=None):
        jobs = []
        for name, vdd in self.supplies.items():
            deck = re.sub(r"^\.param .*$", f".param vdd={vdd} r={values['r1_k']}", self.text, flags=re.MULTILINE)
            jobs.append(runner.Job((key, name), Path(folder) / name, deck, "divider.sp"))
        return jobs

    def read(self, results):
        by_corner = {}
        for result in results:
            if not result.ok:
                raise SizingError(result.error)
            values = dict(re.findall(r"^(\w+) = (\S+)", result.output, re.MULTILINE))
            try:
                by_corner[result.key[1]] = {"vout": float(values["vout"]), "power_mw": float(values["power_mw"])}
            except (KeyError, ValueError) as error:
                raise SizingError(f"cannot read {error}") from None
        return by_corner


def settings(trials=16, seed=3):
    knob = Knob("r1_k", "int", 1, 8, (Target("r1", "r"),))
    return Settings("divider", CASES / "divider.toml", CASES / "divider.sp", CASES / "divider.sp",
                    ROOT / "signoff" / "lna.limits.toml", ("low", "mid", "high"), trials, 4, seed, 2, 60, 4, (knob,))


def quiet(_):
    pass


@needs_ngspice
def test_stand_in_reaches_known_optimum(tmp_path):
    study = optimise.optimise(settings(), Divider(), tmp_path / "study", report=quiet)
    best = optimise.chosen(study)
    assert best.params == {"r1_k": 2}
    assert all(value <= 0 for value in optimise.violations(best).values())
    # the worst power is at 1.4 V: 1.96 / 6 mW
    assert best.value == pytest.approx(1.96 / 6, rel=1e-6)
    infeasible = [trial for trial in study.trials if trial.params["r1_k"] == 3]
    assert all(max(optimise.violations(trial).values()) > 0 for trial in infeasible)


@needs_ngspice
def test_study_repeats_with_its_seed(tmp_path):
    first = optimise.optimise(settings(trials=8), Divider(), tmp_path / "a", report=quiet)
    again = optimise.optimise(replace(settings(trials=8), workers=1), Divider(), tmp_path / "b", report=quiet)
    assert [trial.params for trial in first.trials] == [trial.params for trial in again.trials]


@needs_ngspice
def test_study_resumes_from_its_storage(tmp_path):
    optimise.optimise(settings(trials=4), Divider(), tmp_path / "study", report=quiet)
    study = optimise.optimise(settings(trials=8), Divider(), tmp_path / "study", report=quiet)
    assert len(optimise.finished(study)) == 8
    assert sqlite3.connect(tmp_path / "study" / "study.db").execute("select count(*) from trials").fetchone()[0] == 8


@needs_ngspice
def test_crashed_run_is_a_failed_trial(tmp_path):
    lines = []
    study = optimise.optimise(settings(trials=2), Divider(CASES / "broken.sp"), tmp_path / "study",
                              report=lines.append)
    assert [trial.state.name for trial in study.trials] == ["FAIL", "FAIL"]
    assert optimise.chosen(study) is None
    assert any("failed" in line for line in lines)


@needs_ngspice
def test_unparsable_output_is_a_failed_trial(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text((CASES / "divider.sp").read_text().replace("print vout power_mw", 'echo "vout = 0.7V"'))
    study = optimise.optimise(settings(trials=1), Divider(garbled), tmp_path / "study", report=quiet)
    assert study.trials[0].state.name == "FAIL"
    assert "cannot read" in study.trials[0].user_attrs["error"]


@needs_ngspice
def test_runner_refuses_deck_without_one_thread(tmp_path):
    deck = (CASES / "divider.sp").read_text().replace("set num_threads=1\n", "")
    result, = runner.run([runner.Job(("a",), tmp_path / "a", deck)], 1, 60)
    assert not result.ok and "num_threads" in result.error


def test_runner_refuses_shared_folder(tmp_path):
    deck = (CASES / "divider.sp").read_text()
    with pytest.raises(ValueError, match="folder"):
        runner.run([runner.Job(("a",), tmp_path, deck), runner.Job(("b",), tmp_path, deck)], 1, 60)


@needs_ngspice
def test_runner_time_out_is_an_error(tmp_path):
    deck = (CASES / "divider.sp").read_text().replace("op\n", "tran 1n 10m\n").replace("print vout power_mw", "")
    result, = runner.run([runner.Job(("a",), tmp_path / "a", deck)], 1, 0.5)
    assert not result.ok and "more than" in result.error


# worst of corners

@pytest.mark.parametrize("values", [(12.5, 11.9), (11.9, 12.5)])
def test_worst_of_lower_bound_is_least(values):
    assert optimise.worst(values, "min") == 11.9


@pytest.mark.parametrize("values", [(7.2, 6.8), (6.8, 7.2)])
def test_worst_of_upper_bound_is_greatest(values):
    assert optimise.worst(values, "max") == 7.2


@pytest.mark.parametrize("values", [(), (1.0, float("nan")), (1.0, None)])
def test_worst_refuses_missing_or_garbled(values):
    with pytest.raises(SizingError):
        optimise.worst(values, "max")


ROWS = (Row("s21_b1", "s21_b1_db", "min", 12.0, 1.0), Row("nf_b1", "nf_b1_db", "max", 7.0, 0.5))


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_judge_takes_worst_corner_in_both_orders(order):
    figures = {"tt": {"s21_b1_db": 14.0, "nf_b1_db": 6.5}, "slow": {"s21_b1_db": 12.5, "nf_b1_db": 6.9}}
    verdict = optimise.judge({name: figures[name] for name in order}, ROWS, ("nf_b1_db",))
    assert verdict.objective == 6.9
    assert verdict.worst == {"s21_b1_db": 12.5, "nf_b1_db": 6.9}
    assert verdict.feasible


@pytest.mark.parametrize("s21, nf, feasible", [(12.001, 6.999, True), (11.999, 6.999, False), (12.001, 7.001, False)])
def test_judge_just_past_each_limit(s21, nf, feasible):
    verdict = optimise.judge({"tt": {"s21_b1_db": s21, "nf_b1_db": nf}}, ROWS, ("nf_b1_db",))
    assert verdict.feasible is feasible


def test_judge_refuses_missing_figure():
    with pytest.raises(KeyError):
        optimise.judge({"tt": {"s21_b1_db": 13.0}}, ROWS, ("nf_b1_db",))


# the LNA's settings and schematic

def test_rows_take_limits_from_specification():
    rows = {row.name: row for row in optimise.rows(ROOT / "signoff" / "lna.limits.toml")}
    assert (rows["s21_b1"].sense, rows["s21_b1"].limit) == ("min", 12.0)
    assert (rows["nf_b2"].sense, rows["nf_b2"].limit) == ("max", 7.0)
    assert (rows["i_on"].sense, rows["i_on"].limit) == ("max", 8.0)
    assert (rows["saturation_margin"].sense, rows["saturation_margin"].limit) == ("min", 50.0)


def test_rows_refuse_limits_without_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "s21_b1"\nfigure = "sp.s21_b1_db"\nmin = 12\n')
    with pytest.raises(SizingError, match="no row"):
        optimise.rows(limits)


@pytest.mark.parametrize("name", ["corners.toml", "tt.toml"])
def test_study_settings_load(name):
    study = optimise.load(ROOT / "sizing" / name)
    assert study.trials == 300 and study.seed == 5
    problem = optimise.Lna(study)
    assert set(problem.start) == {knob.name for knob in study.knobs}


def test_start_point_writes_schematic_unchanged():
    study = optimise.load(ROOT / "sizing" / "corners.toml")
    problem = optimise.Lna(study)
    assert optimise.apply(problem.text, study.knobs, problem.start) == problem.text


def test_missing_bench_fails(tmp_path):
    study = replace(optimise.load(ROOT / "sizing" / "corners.toml"), bench=tmp_path / "nobench.sp")
    with pytest.raises(SizingError, match="no bench"):
        optimise.Lna(study)


def test_missing_schematic_fails(tmp_path):
    study = replace(optimise.load(ROOT / "sizing" / "corners.toml"), schematic=tmp_path / "none.spice")
    with pytest.raises(SizingError, match="no schematic"):
        optimise.Lna(study)


def test_missing_settings_fail_on_command_line(tmp_path, capsys):
    assert optimise.main(["run", str(tmp_path / "none.toml"), "--folder", str(tmp_path)]) == 1
    assert "no study settings" in capsys.readouterr().err


def test_unknown_corner_fails():
    study = replace(optimise.load(ROOT / "sizing" / "corners.toml"), corners=("nocorner",))
    with pytest.raises(SizingError, match="no corner nocorner"):
        optimise.Lna(study)


TEXT = """* lna
.subckt lna A B
xm2 Y G2 X VSS sg13_lv_nmos w=158u l=0.13u ng=79
xr1 s1 VSS VSS rppd w=8u l=0.68u
xrb1 sb1 VSS VSS rppd w=1u l=7.45u
.ends
"""
FINGERS = Knob("m2", "int", 60, 110, (Target("xm2", "ng"), Target("xm2", "w", 2.0)))
TIED = Knob("r1", "float", 0.4, 1.0, (Target("xr1", "l"), Target("xrb1", "l", 10.956)))


def test_apply_sets_fingers_width_and_tied_replica():
    text = optimise.apply(TEXT, (FINGERS, TIED), {"m2": 90, "r1": 0.8})
    assert "xm2 Y G2 X VSS sg13_lv_nmos w=180u l=0.13u ng=90" in text
    assert "xr1 s1 VSS VSS rppd w=8u l=0.8u" in text
    # 0.8 * 10.956 = 8.7648 um, on the 5 nm grid
    assert "xrb1 sb1 VSS VSS rppd w=1u l=8.765u" in text


@pytest.mark.parametrize("value", [0.4478, 0.3012, 0.9997])
def test_written_point_reads_back(value):
    text = optimise.apply(TEXT, (FINGERS, TIED), {"m2": 61, "r1": value})
    assert optimise.start(text, TIED) == pytest.approx(value, abs=optimise.GRID_UM)
    assert optimise.start(text, FINGERS) == 61


def test_start_refuses_disagreeing_targets():
    text = TEXT.replace("l=7.45u", "l=8u")
    with pytest.raises(SizingError, match="first target"):
        optimise.start(text, TIED)


@pytest.mark.parametrize("text, message", [
    (TEXT.replace("xm2 ", "xm9 "), "0 times"),
    (TEXT.replace(" ng=79", ""), "has no ng"),
    (TEXT.replace("w=158u", "w=158"), "not written in um"),
])
def test_start_refuses_missing_or_garbled(text, message):
    with pytest.raises(SizingError, match=message):
        optimise.start(text, FINGERS)


def test_mark_names_tool_and_replaces_older_note():
    once = optimise.mark(TEXT, "lna-corners", 12, (FINGERS, TIED))
    twice = optimise.mark(once, "lna-corners", 40, (FINGERS, TIED))
    notes = [line for line in twice.splitlines() if line.startswith("* sizes of")]
    assert notes == ["* sizes of xm2 xr1 xrb1 were written by slatik.sizing.optimise from study lna-corners, trial 40"]
    assert twice.splitlines()[0] == "* lna"


# the trial deck against the benches at tt, the second simulation of its figures

@needs_ngspice
def test_trial_figures_match_benches_at_tt(tmp_path):
    from slatik.ngspice import batch
    from slatik.sizing.point import corners, read_printed

    study = optimise.load(ROOT / "sizing" / "corners.toml")
    problem = optimise.Lna(study)
    figures = optimise.evaluate(study, problem, problem.start, tmp_path / "trial", ["tt"])["tt"]
    tt = corners(study.limits)["tt"]
    printed = {}
    for bench, names in (("lna_noise.sp", ["nf_b1_db", "nf_b2_db"]), ("lna_supply.sp", ["i_on_ma"]),
                         ("lna_sp.sp", ["s21_b1_db", "s11_b2_db", "mu_min"])):
        folder = tmp_path / bench
        folder.mkdir()
        text = (ROOT / "benches" / bench).read_text()
        title, _, rest = text.partition("\n")
        (folder / bench).write_text(f"{title}\n{tt.header()}.include {study.schematic}\n{rest}")
        printed.update(read_printed(batch(folder, bench, 300), names))
    assert figures["nf_b1_db"] == pytest.approx(printed["nf_b1_db"], abs=0.01)
    assert figures["nf_b2_db"] == pytest.approx(printed["nf_b2_db"], abs=0.01)
    assert figures["i_on_ma"] == pytest.approx(printed["i_on_ma"], abs=0.01)
    assert figures["s21_b1_db"] == pytest.approx(printed["s21_b1_db"], abs=0.001)
    assert figures["s11_b2_db"] == pytest.approx(printed["s11_b2_db"], abs=0.001)
    assert figures["mu_min"] == pytest.approx(printed["mu_min"], abs=0.001)


# the front of a study of two objectives

class Traded:
    objective = ("nf_b1_db",)
    trade = ("margin_mv", "max")
    rows = (Row("s21_b1", "s21_b1_db", "min", 12.0, 1.0), Row("nf_b1", "nf_b1_db", "max", 7.0, 0.5),
            Row("saturation_margin", "margin_mv", "min", 50.0, 10.0))


def traded_study(points):
    import optuna
    from optuna.distributions import IntDistribution
    study = optuna.create_study(directions=["minimize", "maximize"])
    for number, (nf, margin, s21) in enumerate(points):
        worst_of = {"s21_b1_db": s21, "nf_b1_db": nf, "margin_mv": margin}
        study.add_trial(optuna.trial.create_trial(
            params={"x": number}, distributions={"x": IntDistribution(0, 10)}, values=[nf, margin],
            user_attrs={"objective": nf, "worst": worst_of,
                        "violations": {row.name: row.violation(worst_of[row.figure]) for row in Traded.rows}}))
    return study


POINTS = {"a": (6.8, 40.0, 13.0), "b": (7.0, 55.0, 13.0), "c": (7.1, 50.0, 13.0), "d": (6.5, 60.0, 11.5)}


@pytest.mark.parametrize("order", ["abcd", "dcba"])
def test_front_keeps_undominated_points_holding_other_rows(order):
    study = traded_study([POINTS[name] for name in order])
    kept = [(trial.user_attrs["objective"], trial.user_attrs["worst"]["margin_mv"])
            for trial in optimise.front(study, Traded)]
    # c is beaten by b in both; d misses S21
    assert kept == [(6.8, 40.0), (7.0, 55.0)]
    assert optimise.chosen(study).user_attrs["objective"] == 7.0


@pytest.mark.parametrize("order", ["ec", "ce"])
def test_chosen_never_trades_a_constraint_for_the_objective(order):
    # e misses only the margin, by 0.5 of its scale; c misses only the noise row, by 1.2 of its scale
    points = {"e": (6.9, 45.0, 13.0), "c": (7.6, 50.0, 13.0)}
    study = traded_study([points[name] for name in order])
    assert optimise.chosen(study).user_attrs["objective"] == 6.9
    assert optimise.chosen(study, ("nf_b1",)).user_attrs["objective"] == 7.6


def test_chosen_takes_least_violation_when_every_trial_misses_a_constraint():
    study = traded_study([(6.9, 45.0, 11.0), (7.2, 30.0, 13.0)])
    # the first misses S21 by 1.0 and the margin by 0.5, the second the noise by 0.4 and the margin by 2.0
    assert optimise.chosen(study, ("nf_b1",)).user_attrs["objective"] == 6.9


# rows held at some corners, and the peak of S21 in a band

PEAK = Row("peak_b1", "peak_b1", "max", 1.0, 0.25, ("tt",))


def test_row_held_at_its_own_corners_only():
    figures = {"tt": {"peak_b1": 0.4, "nf_b1_db": 6.5}, "slow": {"peak_b1": 3.0, "nf_b1_db": 6.9}}
    verdict = optimise.judge(figures, (PEAK,), ("nf_b1_db",))
    assert verdict.worst == {"peak_b1": 0.4} and verdict.feasible


def test_row_at_a_corner_not_run_fails():
    with pytest.raises(SizingError, match="did not run"):
        optimise.judge({"slow": {"peak_b1": 0.0, "nf_b1_db": 6.5}}, (PEAK,), ("nf_b1_db",))


# a parabola 14 - (f - f0)^2 sampled at -1, 0 and 1 half-bands peaks at f0
@pytest.mark.parametrize("vertex", [0.3, -0.3, 0.99, -1.01])
def test_peak_offset_of_a_parabola(vertex):
    low, centre, high = (14 - (x - vertex) ** 2 for x in (-1, 0, 1))
    assert optimise.peak_offset(low, centre, high) == pytest.approx(abs(vertex))


@pytest.mark.parametrize("points", [(13.0, 13.5, 14.0), (14.0, 13.0, 14.0)])
def test_peak_offset_without_maximum_lies_outside(points):
    # a straight rise, and a dip
    assert optimise.peak_offset(*points) == optimise.NO_PEAK
    assert PEAK.violation(optimise.NO_PEAK) > 0


def printed(low, centre, high):
    from slatik.check.saturation import DEVICES
    values = {"mu_b1": 1.2, "mu_b2": 1.1, "i_on_b1_ma": 6.0, "i_on_b2_ma": 7.0}
    for band in (1, 2):
        values.update({f"s21_b{band}_db": min(low, centre, high), f"s11_b{band}_db": -12.0, f"nf_b{band}_db": 6.5,
                       f"s21_low_b{band}_db": low, f"s21_centre_b{band}_db": centre, f"s21_high_b{band}_db": high})
        values.update({f"{name}_margin_b{band}": 0.06 + 0.001 * index for index, name in enumerate(DEVICES)})
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


@pytest.mark.parametrize("low, high", [(13.75, 13.95), (13.95, 13.75)])
def test_figures_from_printed_output(low, high):
    figures = optimise.figures(printed(low, 14.0, high))
    # curvature -0.3, offset 0.1 / 0.3 of a half-band either side
    assert figures["peak_b1"] == pytest.approx(1 / 3)
    assert figures["i_on_ma"] == 7.0 and figures["mu_min"] == 1.1
    assert figures["margin_mv"] == pytest.approx(60.0) and figures["margin_device"] == "m1 b1"


def test_figures_refuse_missing_or_garbled_output():
    text = printed(13.5, 14.0, 13.9)
    with pytest.raises(SizingError):
        optimise.figures(text.replace("s21_centre_b2_db", "s21_centre_b3_db"))
    with pytest.raises(SizingError):
        optimise.figures(text.replace("i_on_b1_ma = 6.000000e+00", "i_on_b1_ma = six"))


@needs_ngspice
def test_peak_offset_against_tuning_sweep_at_tt(tmp_path):
    from slatik.sizing import tuning
    from slatik.sizing.point import corners

    study = optimise.load(ROOT / "sizing" / "corners.toml")
    problem = optimise.Lna(study)
    figures = optimise.evaluate(study, problem, problem.start, tmp_path / "trial", ["tt"])["tt"]
    settings = tuning.run(corners(study.limits)["tt"], tmp_path / "tuning", study.schematic)
    for setting, band in zip(settings, (1, 2)):
        low, high = tuning.BANDS[setting.band]
        swept = abs(setting.peak_hz - (low + high) / 2) / ((high - low) / 2)
        # the three-point parabola against the 351-point sweep's peak, in half-bands
        assert figures[f"peak_b{band}"] == pytest.approx(swept, abs=0.1)


# resistors held as the units that the layout draws

UNITS_TEXT = """* lna
.subckt lna A B
xcore A B lna_core
.ends lna
.subckt lna_core A B
xr1_1 s1 VSS VSS rppd w=2u l=0.705u
xr1_2 s1 VSS VSS rppd w=2u l=0.705u
xrzb_1 ZS zb1 VSS rppd w=0.5u l=71.03u
xrzb_2 zb1 zb2 VSS rppd w=0.5u l=71.03u
xrzb_3 zb2 VSS VSS rppd w=0.5u l=71.03u
xrb1 sb1 VSS VSS rppd w=1u l=7.7u
.ends lna_core
"""
UNIT_LENGTH = Knob("r1", "float", 0.4, 1.0, (Target("xr1", "l"), Target("xrb1", "l", 10.922)))
SERIES = Knob("z_sense_l", "float", 150.0, 300.0, (Target("xrzb", "l"),))
SHARED_WIDTH = Knob("r1_w", "float", 1.0, 8.0, (Target("xr1", "w"),))


def test_units_read_as_the_resistor_they_stand_for():
    # parallel units keep their l; series units add theirs; parallel units add their w
    assert optimise.start(UNITS_TEXT, UNIT_LENGTH) == pytest.approx(0.705)
    assert optimise.start(UNITS_TEXT, SERIES) == pytest.approx(213.09)
    assert optimise.start(UNITS_TEXT, SHARED_WIDTH) == pytest.approx(4.0)


def test_apply_sets_every_unit():
    text = optimise.apply(UNITS_TEXT, (UNIT_LENGTH, SERIES, SHARED_WIDTH), {"r1": 0.8, "z_sense_l": 200.0,
                                                                            "r1_w": 6.0})
    assert "xr1_1 s1 VSS VSS rppd w=3u l=0.8u" in text and "xr1_2 s1 VSS VSS rppd w=3u l=0.8u" in text
    # 200 um over three units is 66.665 um each on the 5 nm grid, 199.995 um in all
    for unit in ("xrzb_1 ZS zb1", "xrzb_2 zb1 zb2", "xrzb_3 zb2 VSS"):
        assert f"{unit} VSS rppd w=0.5u l=66.665u" in text
    # 0.8 * 10.922 = 8.7376 um
    assert "xrb1 sb1 VSS VSS rppd w=1u l=8.74u" in text
    assert optimise.start(text, SERIES) == pytest.approx(199.995)


@pytest.mark.parametrize("value", [150.013, 213.2, 299.998])
def test_series_total_reads_back(value):
    text = optimise.apply(UNITS_TEXT, (SERIES,), {"z_sense_l": value})
    # each unit is on the grid, so the total is within half a grid step of each unit
    assert optimise.start(text, SERIES) == pytest.approx(value, abs=3 * optimise.GRID_UM / 2)


@pytest.mark.parametrize("value", [150.0123, 213.2119, 299.9977])
def test_series_unit_tied_to_a_plain_resistor_holds_its_rounding(value):
    # 213.09 um in all times 0.04 is 8.5236 um, on the grid 8.525 um
    tied = Knob("z", "float", 150.0, 300.0, (Target("xrzb", "l"), Target("xrb1", "l", 0.04)))
    start = UNITS_TEXT.replace("xrb1 sb1 VSS VSS rppd w=1u l=7.7u", "xrb1 sb1 VSS VSS rppd w=1u l=8.525u")
    text = optimise.apply(start, (tied,), {"z": value})
    assert optimise.start(text, tied) == pytest.approx(value, abs=3 * optimise.GRID_UM / 2)


@pytest.mark.parametrize("order", [("0.705u", "0.71u"), ("0.71u", "0.705u")])
def test_units_of_unequal_size_are_refused(order):
    text = UNITS_TEXT.replace("xr1_1 s1 VSS VSS rppd w=2u l=0.705u", f"xr1_1 s1 VSS VSS rppd w=2u l={order[0]}")
    text = text.replace("xr1_2 s1 VSS VSS rppd w=2u l=0.705u", f"xr1_2 s1 VSS VSS rppd w=2u l={order[1]}")
    with pytest.raises(SizingError, match="the units of xr1 differ in size"):
        optimise.start(text, UNIT_LENGTH)
    with pytest.raises(SizingError, match="the units of xr1 differ in size"):
        optimise.apply(text, (UNIT_LENGTH,), {"r1": 0.8})


@pytest.mark.parametrize("text, knob, message", [
    (UNITS_TEXT.replace("xrzb_2 zb1 zb2", "xrzb_2 zb1 zb7"), SERIES, "neither all in parallel nor one series chain"),
    (UNITS_TEXT.replace("xrzb_3 ", "xrzb_4 "), SERIES, "not numbered 1 to 3"),
    (UNITS_TEXT.replace("l=71.03u", "l=71.03e-6"), SERIES, "not written in um"),
    (UNITS_TEXT.replace("l=71.03u\nxrzb_3", "l=7l.03u\nxrzb_3"), SERIES, "cannot read the length"),
    (UNITS_TEXT, Knob("n", "int", 1, 4, (Target("xr1", "ng"),)), "a knob sets only w or l, not ng"),
    (UNITS_TEXT.replace(".ends lna\n", "xr1_3 s1 VSS VSS rppd w=2u l=0.705u\n.ends lna\n"), UNIT_LENGTH,
     "the units of xr1 lie in subcircuits lna, lna_core"),
    (UNITS_TEXT.replace("xr1_1 ", "xr9_1 ").replace("xr1_2 ", "xr9_2 "), UNIT_LENGTH, "holds instance xr1 0 times"),
], ids=["broken_chain", "numbering", "not_in_um", "garbled", "fingers", "two_subcircuits", "missing"])
def test_bad_units_are_refused(text, knob, message):
    with pytest.raises(SizingError, match=message):
        optimise.start(text, knob)


def test_lna_knobs_on_units_start_from_the_schematic():
    study = optimise.load(ROOT / "sizing" / "corners_local.toml")
    problem = optimise.Lna(study)
    assert problem.start["r1_l"] == pytest.approx(0.705) and problem.start["rf_l"] == pytest.approx(4.56)
    assert problem.start["r12_l"] == pytest.approx(2.335)
    # xrzb is four units in series, so its knob is their total
    assert problem.start["z_sense_l"] == pytest.approx(4 * 71.03)


def written_study(tmp_path, schematic, params):
    """Settings on a copy of the schematic and a study whose only trial holds params."""
    import optuna
    study = optimise.load(ROOT / "sizing" / "corners_local.toml")
    settings = tmp_path / "study.toml"
    settings.write_text(
        f'name = "{study.name}"\nschematic = "{schematic}"\nbench = "{study.bench}"\nlimits = "{study.limits}"\n'
        f'knobs = "{ROOT / "sizing" / "lna_knobs_local.toml"}"\ncorners = ["tt"]\ntrials = 1\nbatch = 1\nseed = 5\n'
        "workers = 1\ntimeout = 300\n")
    folder = tmp_path / "study"
    folder.mkdir()
    stored = optimise.open_study(optimise.load(settings), optimise.storage_url(folder))
    distributions = {knob.name: knob.distribution() for knob in study.knobs}
    stored.add_trial(optuna.trial.create_trial(params=params, distributions=distributions, value=6.5,
                                               user_attrs={"objective": 6.5, "violations": {"nf_b1": -1.0},
                                                           "worst": {"nf_b1_db": 6.5}}))
    return settings, folder


def test_write_puts_the_sizes_on_every_unit(tmp_path, capsys):
    from slatik.netlist import read_subcircuit, resistor_units

    schematic = tmp_path / "lna.spice"
    shutil.copy(ROOT / "cells" / "lna.spice", schematic)
    params = dict(optimise.Lna(optimise.load(ROOT / "sizing" / "corners_local.toml")).start)
    params.update(r1_l=0.7123, rf_l=4.3, r12_l=2.41, z_sense_l=290.013, m1_fingers=140)
    settings, folder = written_study(tmp_path, schematic, params)
    assert optimise.main(["write", str(settings), "--folder", str(folder)]) == 0
    assert f"into {schematic}" in capsys.readouterr().out

    core = read_subcircuit(schematic, "lna_core")
    found = {name: resistor_units(core, name) for name in ("xr1", "xr12", "xrf", "xrzb")}
    assert {name: (units.count, units.width, units.join) for name, units in found.items()} == {
        "xr1": (4, 2.0, "parallel"), "xr12": (2, 2.0, "parallel"), "xrf": (2, 2.0, "parallel"),
        "xrzb": (4, 0.5, "series")}
    assert found["xr1"].length == pytest.approx(0.71) and found["xrf"].length == pytest.approx(4.3)
    assert found["xr12"].length == pytest.approx(2.41)
    # 290.013 um over four units is 72.505 um each on the 5 nm grid
    assert found["xrzb"].length == pytest.approx(72.505) and found["xrzb"].ends == ("ZS", "VSS")
    assert core.instance("xm1").params == {"w": "280u", "l": "0.2u", "ng": "140"}
    bias = read_subcircuit(schematic, "lna_bias")
    assert bias.instance("xrb1").params["l"] == "7.805u"
    assert read_subcircuit(schematic, "lna") == read_subcircuit(ROOT / "cells" / "lna.spice", "lna")

    # the file reads back as the point that was written, within each knob's grid
    again = optimise.Lna(optimise.load(settings))
    for name, value in params.items():
        assert again.start[name] == pytest.approx(value, abs=4 * optimise.GRID_UM / 2), name
    assert again.start["z_sense_l"] == pytest.approx(290.02)
    header = schematic.read_text().splitlines()[1]
    assert header.startswith("* sizes of ") and " xrzb " in header and "trial 0" in header


def test_write_refuses_units_of_unequal_size(tmp_path, capsys):
    schematic = tmp_path / "lna.spice"
    text = (ROOT / "cells" / "lna.spice").read_text()
    assert text.count("xrf_2 s3 Y VSS rppd w=2u l=4.56u") == 1
    schematic.write_text(text.replace("xrf_2 s3 Y VSS rppd w=2u l=4.56u", "xrf_2 s3 Y VSS rppd w=2u l=4.6u"))
    params = dict(optimise.Lna(optimise.load(ROOT / "sizing" / "corners_local.toml")).start)
    settings, folder = written_study(tmp_path, schematic, params)
    assert optimise.main(["write", str(settings), "--folder", str(folder)]) == 1
    assert "the units of xrf differ in size" in capsys.readouterr().err
    assert "l=4.6u" in schematic.read_text()


def test_renamed_device_is_refused(tmp_path):
    # the trial deck reads every saturation margin by its path, so a device off its path fails the study at once
    schematic = tmp_path / "lna.spice"
    schematic.write_text((ROOT / "cells" / "lna.spice").read_text().replace("\nxm8 ", "\nxm8r "))
    study = replace(optimise.load(ROOT / "sizing" / "corners.toml"), schematic=schematic)
    with pytest.raises(SizingError, match="no instance xcore.xm8 below lna"):
        optimise.Lna(study)
