"""Post-processing of the p1db bench, on records of a memoryless cubic stage with a hand-calculated 1 dB point."""
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from slatik.bench import p1db
from tests.figures import ROOT

CASES = ROOT / "tests" / "cases" / "bench"
B1, B2 = 1.84e9, 2.44e9
A1, A3 = 5.0, 2000.0
SWEEP = [(-40, 30e-9), (-37, 30e-9), (-34, 30e-9), (-31, 30e-9)] + [(power, 40e-9) for power in range(-29, -16, 2)]
RAMP = 1e-12


def hand_p1db(a1, a3):
    """y = a1 x - a3 x^3 driven by x = A cos wt has a fundamental of a1 A - 3/4 a3 A^3, so its gain falls by
    1 dB where 3/4 a3 A^2 / a1 = 1 - 10^(-1/20), at A^2 = 0.145 a1 / a3, and P = A^2 / (2 x 50 ohm)."""
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / a3)
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def compressed_dbm(compression_db, a1=A1, a3=A3):
    """Input power at which the cubic stage's gain has fallen by compression_db."""
    square = (1 - 10 ** (-compression_db / 20)) * 4 / 3 * a1 / a3
    return 10 * math.log10(square / 100 / 1e-3)


def source_amplitude(power_dbm):
    return math.sqrt(0.4 * 10 ** (power_dbm / 10))


def cubic(a1=A1, a3=A3):
    # the stage sees half the source's open-circuit voltage, as a matched input does
    return lambda source, moment: a1 * source / 2 - a3 * (source / 2) ** 3


def write_wrdata(path, names, columns):
    # spacing and digits as ngspice's wrdata prints them
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def stair_case(path, frequency=B1, sweep=SWEEP, stage=None, points=20):
    """A tone whose open-circuit amplitude steps through sweep, (dBm, dwell) pairs, with a 1 ps ramp between steps,
    on points samples a period with both ends of every step among them, like the simulator's own time points."""
    stage = stage or cubic()
    step = 1 / (frequency * points)
    time, level = [], []
    start = 0.0
    for power, dwell in sweep:
        moment = start
        while moment < start + dwell - step / 1000:
            time.append(moment)
            level.append(source_amplitude(power))
            moment += step
        time.append(start + dwell)
        level.append(source_amplitude(power))
        start += dwell + RAMP
    source = [value * math.sin(2 * math.pi * frequency * moment) for moment, value in zip(time, level)]
    out = [stage(value, moment) for value, moment in zip(source, time)]
    write_wrdata(path, ("time", "out", "src", "level"), (time, out, source, level))
    return f"{path}:{frequency}"


def run(capsys, *arguments):
    code = p1db.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    return code, figures, captured.err


def check_fails(capsys, arguments, message):
    code, figures, error = run(capsys, *arguments)
    assert code == 1
    assert figures == {}
    assert re.search(message, error), error


def step_start(sweep, index):
    return sum(dwell + RAMP for _, dwell in sweep[:index])


# the cubic stage against its hand calculation

def test_cubic_stage_meets_the_hand_calculation(tmp_path, capsys):
    # A = sqrt(0.145 x 5 / 2000) = 19.04 mV, and 19.04 mV^2 / 100 ohm = 3.625 uW, -24.41 dBm
    assert hand_p1db(A1, A3) == pytest.approx(-24.41, abs=0.005)
    code, figures, error = run(capsys, stair_case(tmp_path / "b1.txt"))
    assert code == 0, error
    assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.1)
    # the gain falls in proportion to the power, so the line through the lowest steps and the interpolation are exact
    assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.005)
    assert figures["gain_b1_db"] == pytest.approx(20 * math.log10(A1), abs=0.005)


def test_hand_calculation_holds_on_a_coarse_sweep(tmp_path, capsys):
    sweep = [(-40, 30e-9), (-37, 30e-9), (-33, 30e-9), (-29, 30e-9), (-25.5, 30e-9), (-22, 30e-9)]
    code, figures, error = run(capsys, stair_case(tmp_path / "b1.txt", sweep=sweep))
    assert code == 0, error
    assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.01)


@pytest.mark.parametrize("a3", [1000.0, 4000.0])
def test_hand_calculation_follows_the_third_order_term(tmp_path, capsys, a3):
    # twice a3 takes the 1 dB point 3.01 dB down
    sweep = [(power, 30e-9) for power in (-43, -40, -37, -34, -31, -29, -27, -25, -23, -21, -19, -17, -15)]
    code, figures, error = run(capsys, stair_case(tmp_path / "b1.txt", sweep=sweep, stage=cubic(a3=a3)))
    assert code == 0, error
    assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, a3), abs=0.01)


@pytest.mark.parametrize("low_band", [1, 2])
def test_each_band_keeps_its_own_figure(tmp_path, capsys, low_band):
    stages = {1: cubic(), 2: cubic()}
    stages[low_band] = cubic(a3=2 * A3)
    cases = [stair_case(tmp_path / f"b{band}.txt", frequency=tone, stage=stages[band])
             for band, tone in ((1, B1), (2, B2))]
    code, figures, error = run(capsys, *cases)
    assert code == 0, error
    assert figures[f"p1db_b{low_band}_dbm"] == pytest.approx(hand_p1db(A1, 2 * A3), abs=0.01)
    assert figures[f"p1db_b{3 - low_band}_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.01)


# the 1 dB point at the sweep's end

@pytest.mark.parametrize("last_db, passes", [(0.99, False), (1.01, True)])
def test_compression_just_short_of_and_past_1_db(tmp_path, capsys, last_db, passes):
    sweep = [(-40, 30e-9), (-37, 30e-9), (-34, 30e-9), (-31, 30e-9), (-28, 30e-9), (compressed_dbm(last_db), 30e-9)]
    case = stair_case(tmp_path / "b1.txt", sweep=sweep)
    if passes:
        code, figures, error = run(capsys, case)
        assert code == 0, error
        assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.01)
    else:
        check_fails(capsys, [case], r"b1 .*: the gain falls by at most 0.99\d dB, at -24.4\d dBm, so the 1 dB point "
                                    r"lies beyond the sweep's last -24.4\d dBm")


@pytest.mark.parametrize("index", [3, 7])
def test_least_gain_of_a_sweep_short_of_1_db(tmp_path, capsys, index):
    # a nearly linear stage with one step 0.9 dB low, early or late in the sweep
    def dipping(source, moment):
        value = cubic(a3=1.0)(source, moment)
        return value * 10 ** (-0.9 / 20) if step_start(SWEEP, index) <= moment < step_start(SWEEP, index + 1) else value
    check_fails(capsys, [stair_case(tmp_path / "b1.txt", stage=dipping)],
                rf"the gain falls by at most 0.90\d dB, at {SWEEP[index][0]}.00 dBm, so the 1 dB point lies beyond "
                rf"the sweep's last -17.00 dBm")


def test_gain_that_rises_again_past_the_crossing(tmp_path, capsys):
    # the first crossing counts; a stage that recovers above it later changes nothing
    def recovering(source, moment):
        stage = cubic()(source, moment)
        return stage * 3 if moment > step_start(SWEEP, 9) else stage
    code, figures, error = run(capsys, stair_case(tmp_path / "b1.txt", stage=recovering))
    assert code == 0, error
    assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.005)


# small signal at the sweep's start

def offset_first_step(offset_db):
    """The cubic stage with its output scaled by offset_db over the first step only."""
    scale = 10 ** (offset_db / 20)
    end = SWEEP[0][1] + RAMP / 2
    return lambda source, moment: cubic()(source, moment) * (scale if moment < end else 1)


def cubic_gain_db(power_dbm, a1=A1, a3=A3):
    square = source_amplitude(power_dbm) ** 2 / 4
    return 20 * math.log10(1 - 0.75 * a3 * square / a1)


@pytest.mark.parametrize("change, passes", [(0.095, True), (0.105, False), (-0.095, True), (-0.105, False)])
def test_lowest_steps_just_inside_and_past_0_1_db(tmp_path, capsys, change, passes):
    # the cubic stage itself falls by 0.026 dB from -40 to -37 dBm
    natural = cubic_gain_db(-37) - cubic_gain_db(-40)
    assert natural == pytest.approx(-0.0261, abs=1e-4)
    case = stair_case(tmp_path / "b1.txt", stage=offset_first_step(natural - change))
    if passes:
        code, figures, error = run(capsys, case)
        assert code == 0, error
    else:
        sign = re.escape("+" if change > 0 else "-")
        check_fails(capsys, [case], rf"b1 .*: the gain moves by {sign}0.105 dB from -40.00 to -37.00 dBm, "
                                    rf"more than 0.1 dB, so the sweep does not start at small signal")


def test_sweep_that_starts_compressed(tmp_path, capsys):
    sweep = [(power, 40e-9) for power in (-27, -25, -23, -21, -19)]
    check_fails(capsys, [stair_case(tmp_path / "b1.txt", sweep=sweep)],
                r"the gain moves by -0.\d+ dB from -27.00 to -25.00 dBm, more than 0.1 dB")


def test_power_that_falls(tmp_path, capsys):
    sweep = list(SWEEP)
    sweep[5] = (-30, 40e-9)
    check_fails(capsys, [stair_case(tmp_path / "b1.txt", sweep=sweep)],
                r"the input power falls from -29.00 to -30.00 dBm, where the steps must rise")


# steps that cannot be judged

def test_too_few_steps(tmp_path, capsys):
    sweep = [(-40, 30e-9), (-37, 30e-9), (-20, 30e-9)]
    check_fails(capsys, [stair_case(tmp_path / "b1.txt", sweep=sweep)], r"3 steps of input power, fewer than 4")


@pytest.mark.parametrize("dwell, passes", [(24.2e-9, False), (24.5e-9, True)])
def test_step_just_shorter_and_longer_than_its_settling_and_a_window(tmp_path, capsys, dwell, passes):
    # 20 ns and a window of 8 periods at 1.84 GHz last 24.35 ns
    sweep = list(SWEEP)
    sweep[2] = (sweep[2][0], dwell)
    case = stair_case(tmp_path / "b1.txt", sweep=sweep)
    if passes:
        code, figures, error = run(capsys, case)
        assert code == 0, error
    else:
        check_fails(capsys, [case], r"the step from 60 to 84.2 ns: it lasts 24.2 ns, shorter than 20 ns and a window "
                                    r"of 4.348 ns")


# below 16 points a period, the window's trapezoidal sum moves the tone by up to 0.01 dB from one window to the next
@pytest.mark.parametrize("points, passes", [(15.9, False), (16.1, True)])
def test_time_step_just_past_16_points_a_period(tmp_path, capsys, points, passes):
    case = stair_case(tmp_path / "b1.txt", points=points)
    if passes:
        code, figures, error = run(capsys, case)
        assert code == 0, error
        assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.01)
    else:
        check_fails(capsys, [case], r"the step from 0 to 30 ns: a time step of .* gives the 1.84e\+09 Hz tone "
                                    r"15.9 points a period, fewer than 16")


def drifting(rate_db, index):
    """The cubic stage with its output rising at rate_db a second over one step."""
    start, end = step_start(SWEEP, index), step_start(SWEEP, index + 1)

    def stage(source, moment):
        value = cubic()(source, moment)
        if start <= moment < end:
            value *= 10 ** (rate_db * (moment - start) / 20)
        return value
    return stage


# the step at -25 dBm, from 200 to 240 ns, lies below the 1 dB point and that at -19 dBm above it
@pytest.mark.parametrize("drift, passes", [(0.0205, False), (-0.0205, False), (0.0195, True), (-0.0195, True)])
def test_drift_just_past_and_inside_0_02_db(tmp_path, capsys, drift, passes):
    case = stair_case(tmp_path / "b1.txt", stage=drifting(drift / 20e-9, 6))
    if passes:
        code, figures, error = run(capsys, case)
        assert code == 0, error
    else:
        sign = re.escape("+" if drift > 0 else "-")
        check_fails(capsys, [case], rf"b1 .*: the step from 200 to 240 ns: at -25.00 dBm the output's tone moves by "
                                    rf"{sign}0.02[01] dB over its last 20 ns, more than 0.02 dB, so it has not settled")


@pytest.mark.parametrize("index", [0, 1])
def test_drift_at_small_signal(tmp_path, capsys, index):
    case = stair_case(tmp_path / "b1.txt", stage=drifting(0.03 / 20e-9, index))
    check_fails(capsys, [case], rf"the step from {30 * index} to {30 * index + 30} ns: at -{40 - 3 * index}.00 dBm "
                                rf"the output's tone moves by \+0.030 dB")


def test_drift_past_the_1_db_point_is_not_read(tmp_path, capsys):
    code, figures, error = run(capsys, stair_case(tmp_path / "b1.txt", stage=drifting(0.1 / 20e-9, 9)))
    assert code == 0, error
    assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.005)


def test_drift_fails_a_sweep_that_never_compresses(tmp_path, capsys):
    sweep = SWEEP[:6]
    check_fails(capsys, [stair_case(tmp_path / "b1.txt", sweep=sweep, stage=drifting(0.03 / 20e-9, 5))],
                r"the step from 160 to 200 ns: at -27.00 dBm the output's tone moves by \+0.030 dB")


def test_no_output_tone(tmp_path, capsys):
    case = stair_case(tmp_path / "b1.txt", stage=lambda source, moment: 0.0)
    check_fails(capsys, [case], r"the step from 0 to 30 ns: the output's tone is 0 V, so the output holds no tone")


def test_no_source_tone(tmp_path, capsys):
    silent = list(SWEEP)
    silent[0] = (-400, 30e-9)
    check_fails(capsys, [stair_case(tmp_path / "b1.txt", sweep=silent)],
                r"the step from 0 to 30 ns: the source's tone is 6.32e-21 V, so the source holds no tone")


# records that cannot be read

def garble(lines):
    lines[40] = lines[40].replace("e-", "x-", 1)


def wrong_header(lines):
    lines[0] = " time            v(rfout)        v(src)          v(level)"


def missing_column(lines):
    lines[40] = lines[40].rsplit(None, 1)[0]


def non_finite(lines):
    words = lines[40].split()
    lines[40] = "  ".join(words[:1] + ["nan"] + words[2:])


def time_back(lines):
    lines[41], lines[42] = lines[42], lines[41]


def header_only(lines):
    del lines[1:]


def one_sample(lines):
    del lines[2:]


def lines_of(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, message", [
    (garble, r"b1.txt:41: cannot read .* as numbers"),
    (wrong_header, r"the header reads 'time v\(rfout\) v\(src\) v\(level\)', where 'time out src level' is expected"),
    (missing_column, r"b1.txt:41: 3 columns, where the header names 4"),
    (non_finite, r"b1.txt:41: .* holds a value that is not finite"),
    (time_back, r"sample 42 at .* s does not follow sample 41 at"),
    (header_only, r"holds 0 samples"),
    (one_sample, r"holds 1 sample, too few"),
], ids=lambda value: getattr(value, "__name__", None))
def test_garbled_record(tmp_path, capsys, change, message):
    path = tmp_path / "b1.txt"
    case = stair_case(path)
    lines_of(path, change)
    check_fails(capsys, [case], message)


def test_empty_and_missing_records(tmp_path, capsys):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "blank.txt").write_text("\n  \n")
    for name, message in (("empty.txt", "is empty"), ("blank.txt", "is empty"), ("none.txt", "no waveform file")):
        check_fails(capsys, [f"{tmp_path / name}:{B1}"], rf"^p1db: b1 \(.*{name}\): .*{message}")


@pytest.mark.parametrize("bad_band", [1, 2])
def test_one_bad_band_fails_the_run(tmp_path, capsys, bad_band):
    cases = [stair_case(tmp_path / f"b{band}.txt", frequency=tone) for band, tone in ((1, B1), (2, B2))]
    cases[bad_band - 1] = f"{tmp_path / 'none.txt'}:{(B1, B2)[bad_band - 1]}"
    check_fails(capsys, cases, rf"^p1db: b{bad_band} \(.*none.txt\): no waveform file")


@pytest.mark.parametrize("argument", ["b1.txt", "b1.txt:", ":1.84e9", "b1.txt:ghz", "b1.txt:-1e9", "b1.txt:inf",
                                      "b1.txt:0", "b1.txt:1.84e9:more"])
def test_bad_argument(capsys, argument):
    with pytest.raises(SystemExit) as stop:
        p1db.main([argument])
    assert stop.value.code != 0
    error = capsys.readouterr().err
    assert "FILE:HZ" in error or "tone frequency" in error


# as signoff runs it: from the root, names relative to SIGNOFF_DIR

def test_as_a_post_script(tmp_path):
    stair_case(tmp_path / "p1db_b1.txt", frequency=B1)
    stair_case(tmp_path / "p1db_b2.txt", frequency=B2, stage=cubic(a3=2 * A3))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "slatik.bench.p1db", f"p1db_b1.txt:{B1}", f"p1db_b2.txt:{B2}"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["p1db_b1_dbm", "gain_b1_db", "p1db_b2_dbm", "gain_b2_db"]
    assert float(figures["p1db_b2_dbm"]) == pytest.approx(hand_p1db(A1, 2 * A3), abs=0.01)


# a record that ngspice writes itself

def test_ngspice_cubic_stage(tmp_path, capsys, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so its records cannot be checked")
    shutil.copy(CASES / "p1db_cubic.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "p1db_cubic.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, error = run(capsys, f"p1db_b1.txt:{B1}")
    assert code == 0, error
    assert figures["p1db_b1_dbm"] == pytest.approx(hand_p1db(A1, A3), abs=0.1)
    assert figures["gain_b1_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)
