"""The loop-margin check: its loop gain against two-port algebra and an RC ladder worked out on paper,
its picks, its failures on bad input, and the LNA at the locked corners under the pending rule."""
import cmath
import math
import random
import re

import pytest

from slatik.check import loop_margin
from tests.test_ngspice import fake
from slatik.check.loop_margin import Break, Crossing, LoopError, Result
from slatik.sizing.point import corners
from tests.figures import ROOT

LADDER = ROOT / "tests" / "cases" / "loop" / "ladder.sp"
LADDER_BREAKS = (Break("input", "ladder", "in", (("gamp", 3),)), Break("ladder", "ladder", "n1", (("r2", 1),)))
RESISTANCE, CAPACITANCE, OUTPUT = 10e3, 10e-12, 10e3
# on paper these give 45.58 and 44.45 degrees
GAINS = {"above": 0.94e-3, "below": 0.97e-3}


def paper_gain(transconductance, frequency):
    """Return ratio of the ladder's transconductor: gm times the transimpedance from its output to its input."""
    s = 2j * math.pi * frequency
    # chain matrix from the output through the shunt output resistor and three series R, shunt C sections
    a, b, c, d = 1, 0, 1 / OUTPUT, 1
    for _ in range(3):
        a, b, c, d = a, a * RESISTANCE + b, c, c * RESISTANCE + d
        a, b, c, d = a + b * s * CAPACITANCE, b, c + d * s * CAPACITANCE, d
    # with the input end open, the output current is c times the input voltage
    return transconductance / c


def paper_crossing(transconductance):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(paper_gain(transconductance, middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - abs(math.degrees(cmath.phase(paper_gain(transconductance, low))))


def two_runs(y_aa, y_ab, y_ba, y_bb):
    """v at a in the voltage run and i through the source in the current run, from the two-port's equations."""
    closed = y_aa + y_ab + y_ba + y_bb
    return -(y_ab + y_bb) / closed, (y_ba + y_bb) / closed


def test_loop_gain_is_the_two_port_formula():
    generator = random.Random(7)
    for _ in range(20):
        y_aa, y_ab, y_ba, y_bb = (complex(generator.uniform(-2, 2), generator.uniform(-2, 2)) for _ in range(4))
        v, i = two_runs(y_aa, y_ab, y_ba, y_bb)
        _, (gain,) = loop_margin.loop_gain(([1.0], [v]), ([1.0], [i]))
        assert gain == pytest.approx((y_ab - y_ba) / (y_aa + y_bb + 2 * y_ba), rel=1e-9)
        # 1 + T vanishes with the closed node's admittance, so its zeros are the closed-loop poles
        assert 1 + gain == pytest.approx((y_aa + y_ab + y_ba + y_bb) / (y_aa + y_bb + 2 * y_ba), rel=1e-9)
        # Middlebrook's double injection from the same runs
        voltage_ratio = (y_ab + y_bb) / (y_aa + y_ba)
        current_ratio = (y_aa + y_ab) / (y_ba + y_bb)
        assert gain == pytest.approx((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2),
                                     rel=1e-9)


def test_unilateral_loop_gives_forward_over_load():
    # an ideal transconductor G from b into a, loads only at a and b
    v, i = two_runs(2e-3, 5e-2, 0, 1e-3)
    _, (gain,) = loop_margin.loop_gain(([1.0], [v]), ([1.0], [i]))
    assert gain == pytest.approx(5e-2 / 3e-3)


def test_paper_ladder_gain():
    # DC gain is gm Ro; equal sections on the output resistor: T(s) = gm Ro / polynomial
    assert paper_gain(1e-3, 1e-3) == pytest.approx(10.0, rel=1e-6)
    for name, transconductance in GAINS.items():
        _, degrees = paper_crossing(transconductance)
        assert (degrees > 45) == (name == "above")
        assert abs(degrees - 45) < 1


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder")
    circuit = loop_margin.break_schematic(LADDER.read_text(), LADDER_BREAKS)
    settings = [(name, [f"alterparam gm={value!r}", "reset"]) for name, value in GAINS.items()]
    loop_margin.write_deck(folder, circuit, settings, LADDER_BREAKS)
    loop_margin.run_ngspice(folder, "loop.sp")
    return folder, settings, loop_margin.measure(folder, settings, LADDER_BREAKS, "ladder")


@pytest.mark.parametrize("setting", GAINS)
@pytest.mark.parametrize("item", LADDER_BREAKS, ids=lambda item: item.name)
def test_ladder_gain_at_both_breaks(ladder, setting, item):
    # the bilateral point between two sections gives the transconductor's return ratio as its input does
    folder, _, _ = ladder
    voltage = loop_margin.read_record(folder / loop_margin.record_name(setting, item, "v"), ("v_re", "v_im"))
    current = loop_margin.read_record(folder / loop_margin.record_name(setting, item, "i"), ("i_re", "i_im"))
    frequencies, gains = loop_margin.loop_gain(voltage, current)
    assert len(frequencies) == 201
    for frequency, gain in zip(frequencies, gains):
        expected = paper_gain(GAINS[setting], frequency)
        assert abs(gain - expected) <= 1e-4 * abs(expected), f"{frequency:g} Hz"


@pytest.mark.parametrize("setting", GAINS)
@pytest.mark.parametrize("item", LADDER_BREAKS, ids=lambda item: item.name)
def test_ladder_margin_against_paper(ladder, setting, item):
    _, _, results = ladder
    result = next(result for result in results if result.band == setting and result.name == item.name)
    frequency, degrees = paper_crossing(GAINS[setting])
    print(f"{setting} {item.name}: check {result.crossing.margin:.3f} deg at {result.crossing.frequency:.5g} Hz, "
          f"paper {degrees:.3f} deg at {frequency:.5g} Hz")
    assert result.crossing.margin == pytest.approx(degrees, abs=0.5)
    assert result.crossing.frequency == pytest.approx(frequency, rel=0.01)
    assert bool(loop_margin.misses([result])) == (setting == "below")


def test_ladder_verdict_over_both_gains(ladder):
    _, _, results = ladder
    found = loop_margin.misses(results)
    assert len(found) == 1 and "ladder_below" in found[0]


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def test_crossing_interpolated_in_log_frequency():
    # |T| = 1e6 / f is a straight line in log f, so the crossing is exact between distant samples
    frequencies = [2e5, 3e6, 5e7]
    gains = [polar(1e6 / frequency, -120) for frequency in frequencies]
    (crossing,) = loop_margin.crossings(frequencies, gains)
    assert crossing.frequency == pytest.approx(1e6, rel=1e-9)
    assert crossing.margin == pytest.approx(60)


def test_crossing_phase_wraps_through_180():
    # halfway between 179 and -179 degrees the angle is 180, not 0
    (crossing,) = loop_margin.crossings([1e6, 4e6], [polar(2, 179), polar(0.5, -179)])
    assert crossing.frequency == pytest.approx(2e6)
    assert crossing.margin == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [(-100, -140), (-140, -100)])
def test_least_of_two_crossings_in_both_orders(order):
    first, second = order
    frequencies = [1e5, 2e5, 4e5, 8e5]
    gains = [polar(2, first), polar(0.5, first), polar(0.5, second), polar(2, second)]
    margins = [crossing.margin for crossing in loop_margin.crossings(frequencies, gains)]
    assert margins == pytest.approx([180 + first, 180 + second])
    worst = loop_margin.worst_crossing(frequencies, gains)
    assert worst.margin == pytest.approx(40)
    assert worst.frequency == pytest.approx(math.sqrt(2e10) if first == -140 else math.sqrt(3.2e11))


def test_crossing_at_or_above_100_mhz_is_left_out():
    frequencies = [1e6, 1e7, 1e8, 1e9]
    gains = [polar(10, -150), polar(2, -150), polar(1, -170), polar(0.5, -170)]
    assert loop_margin.worst_crossing(frequencies, gains) is None
    gains = [polar(10, -100), polar(0.5, -100), polar(0.5, -170), polar(2, -170)]
    assert loop_margin.worst_crossing(frequencies, gains).margin == pytest.approx(80)


def test_loop_below_one_at_the_start_is_a_broken_measurement():
    with pytest.raises(LoopError, match="sweep's start"):
        loop_margin.worst_crossing([1e3, 1e4], [polar(0.9, 0), polar(0.1, -90)])


def result(corner, name, degrees, frequency=1e7):
    return Result(corner, "b2", name, Crossing(frequency, degrees), 1.2, 2e7)


def bounded(corner, name, distance, frequency=2e7):
    """A break without a crossing, whose least return difference is distance."""
    degrees = math.degrees(2 * math.asin(distance / 2))
    return Result(corner, "b2", name, None, 1.2, 2e7, (degrees, distance, frequency))


@pytest.mark.parametrize("order", [(50.0, 44.0), (44.0, 50.0)])
def test_least_over_corners_and_breaks_in_both_orders(order):
    results = [result("tt", "z", order[0]), result("ss_hot_low", "servo", order[1])]
    (miss,) = loop_margin.misses(results)
    assert miss.startswith("44.00 degrees at")
    assert ("tt_b2_z" in miss) == (order[0] == 44.0)


def test_margin_just_past_the_limit():
    assert loop_margin.misses([result("tt", "z", 45.0)]) == []
    assert loop_margin.misses([result("tt", "z", 44.99)])


# 2 sin(22.5 degrees) = 0.76537 is the least return difference that still bounds a margin of 45 degrees
def test_break_without_crossing_just_past_the_bound():
    assert loop_margin.misses([bounded("tt", "z", 0.7660), result("tt", "servo", 60.0)]) == []
    (miss,) = loop_margin.misses([bounded("tt", "z", 0.7650), result("tt", "servo", 60.0)])
    assert "tt_b2_z" in miss and "return difference" in miss


@pytest.mark.parametrize("order", [(0.70, 50.0), (50.0, 0.70)])
def test_least_of_a_bound_and_a_crossing_in_both_orders(order):
    make = [bounded("tt", "z", value) if value < 1 else result("tt", "servo", value) for value in order]
    (miss,) = loop_margin.misses(make)
    assert miss.startswith(f"{math.degrees(2 * math.asin(0.35)):.2f} degrees from the least return difference")


def test_return_bound_of_a_loop_above_one():
    frequencies = [1e3, 1e5, 1e7, 1e8, 2e8]
    # |T| stays above 1; the nearest point to -1 below 100 MHz is at 1e7, the one at 2e8 is left out
    gains = [polar(300, -5), polar(20, -90), polar(1.5, 150), polar(3, -10), polar(1.01, 179)]
    assert loop_margin.worst_crossing(frequencies, gains) is None
    degrees, distance, frequency = loop_margin.return_bound(frequencies, gains)
    assert frequency == 1e7
    assert distance == pytest.approx(abs(1 + polar(1.5, 150)))
    assert degrees == pytest.approx(math.degrees(2 * math.asin(distance / 2)))


def test_return_bound_at_a_crossing_is_the_margin():
    # at |T| = 1 the return difference is 2 sin(PM / 2), so the bound equals the margin there
    gain = polar(1.0, -130)
    degrees, _, _ = loop_margin.return_bound([1e6], [gain])
    assert degrees == pytest.approx(loop_margin.margin(gain))


def test_no_break_measured_fails():
    assert loop_margin.misses([]) == ["no break was measured"]


def test_second_order_round_trip():
    natural = 2 * math.pi * 1e7
    frequencies = [1e5 * 1.01 ** step for step in range(1000)]
    for damping in (0.1, 0.3, 0.7071, 1.0, 3.0):
        gains = [natural ** 2 / (s * (s + 2 * damping * natural)) for s in (2j * math.pi * f for f in frequencies)]
        crossing = loop_margin.worst_crossing(frequencies, gains)
        found_hz, found_damping = loop_margin.second_order(crossing.frequency, crossing.margin)
        assert found_hz == pytest.approx(1e7, rel=1e-3)
        assert found_damping == pytest.approx(damping, rel=1e-3)
    with pytest.raises(ValueError):
        loop_margin.second_order(1e7, 95.0)
    with pytest.raises(ValueError):
        loop_margin.second_order(1e7, -5.0)


@pytest.mark.parametrize("damping", [0.05, 0.2, 0.5, 0.7071, 1.0, 2.0])
def test_settling_time_against_a_dense_step(damping):
    natural_hz = 1e7
    natural = 2 * math.pi * natural_hz
    step = 1e-3 / natural
    last = max(index for index in range(int(80 / (damping * natural) / step))
               if abs(loop_margin.step_error(index * step, natural, damping)) > loop_margin.SETTLED)
    assert loop_margin.settling_time(natural_hz, damping) == pytest.approx(last * step, abs=2 * step)


def test_settling_of_a_single_pole_limit():
    # a heavily damped pair settles as its slow pole, ln(1 / 0.109) time constants
    natural, damping = 1e7, 50.0
    slow = 2 * math.pi * natural * (damping - math.sqrt(damping ** 2 - 1))
    assert loop_margin.settling_time(natural, damping) == pytest.approx(
        math.log(1 / loop_margin.SETTLED) / slow, rel=1e-3)


def write_record(path, text):
    path.write_text(text)
    return path


def test_record_is_read(tmp_path):
    path = write_record(tmp_path / "r.txt", " frequency v_re v_im\n1e3 0.5 -0.25\n2e3 0.4 -0.3\n")
    frequencies, values = loop_margin.read_record(path, ("v_re", "v_im"))
    assert frequencies == [1e3, 2e3] and values == [complex(0.5, -0.25), complex(0.4, -0.3)]


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" frequency i_re i_im\n1e3 0.5 0\n2e3 0.4 0\n", "header reads 'frequency i_re i_im'"),
    (" frequency v_re v_im\n1e3 0.5 0\n2e3 0.4 x\n", ":3: cannot read"),
    (" frequency v_re v_im\n1e3 0.5 0\n2e3 nan 0\n", ":3: .* not finite"),
    (" frequency v_re v_im\n1e3 0.5 0\n2e3 0.4\n", ":3: 2 columns"),
    (" frequency v_re v_im\n1e3 0.5 0\n1e3 0.4 0\n", "at point 2 does not rise"),
    (" frequency v_re v_im\n-1e3 0.5 0\n1e3 0.4 0\n", "at point 1 does not rise from a positive value"),
    (" frequency v_re v_im\n1e3 0.5 0\n", "1 points"),
], ids=["empty", "header", "garbled", "nan", "short", "frequency", "negative", "one_point"])
def test_bad_record_fails(tmp_path, text, message):
    with pytest.raises(LoopError, match=message):
        loop_margin.read_record(write_record(tmp_path / "r.txt", text), ("v_re", "v_im"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(LoopError, match="no record"):
        loop_margin.read_record(tmp_path / "r.txt", ("v_re", "v_im"))


def test_missing_run_fails_with_its_break(tmp_path):
    item = LADDER_BREAKS[0]
    write_record(tmp_path / loop_margin.record_name("above", item, "v"), " frequency v_re v_im\n1e3 0 0\n2e3 0 0\n")
    with pytest.raises(LoopError, match="case, above, break input: no record"):
        loop_margin.measure(tmp_path, [("above", [])], [item], "case")


def test_runs_on_other_frequencies_fail():
    with pytest.raises(LoopError, match="same frequencies"):
        loop_margin.loop_gain(([1e3, 2e3], [0, 0]), ([1e3, 3e3], [0, 0]))


def test_zero_loop_gain_fails():
    with pytest.raises(LoopError, match="zero"):
        loop_margin.loop_gain(([1e3], [0.25]), ([1e3], [-0.25]))


# the runner's own failures are tested in tests/test_ngspice.py; here only that each becomes a LoopError
@pytest.mark.parametrize("script, message", [("exit 3\n", "exit 3"), ("exec sleep 10\n", "more than 1 s")],
                         ids=["exit", "time_out"])
def test_ngspice_failure_is_a_loop_error(tmp_path, monkeypatch, script, message):
    run = fake(tmp_path, monkeypatch, script)
    monkeypatch.setattr(loop_margin, "TIMEOUT", 1)
    with pytest.raises(LoopError, match=message):
        loop_margin.run_ngspice(run, "deck.sp")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LoopError, match="not on the path"):
        loop_margin.run_ngspice(tmp_path, "loop.sp")


def test_lna_breaks_move_only_their_terminals():
    text = loop_margin.break_schematic((ROOT / "cells" / "lna.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()}
    assert lines["xc3"][1:3] == ["loop_z", "G3"]
    assert lines["xrzs"][1:3] == ["loop_z", "ZS"]
    assert lines["xm6"][1:4] == ["Z", "loop_servo", "s6"]
    for driver in ("xm5", "xm11", "xms12"):
        assert lines[driver][1] == "Z"
    # the follower's coupling stays on the drivers' side: it loads Z but closes no loop through it
    assert lines["xc7"][1] == "Z" and lines["xm7"][2] == "G7"
    assert lines["xmsb2"][1] == lines["xmlb"][1] == lines["xcc"][1] == lines["xms10"][1] == "VG6"
    assert lines["vloop_z"] == ["vloop_z", "loop_z", "Z", "dc", "0", "ac", "0"]
    assert lines["iloop_servo"] == ["iloop_servo", "0", "VG6", "dc", "0", "ac", "0"]
    body = text[text.index(".subckt lna_core "):]
    assert body.index("iloop_servo") < body.index(".ends lna_core")


@pytest.mark.parametrize("edit, message", [
    ((".subckt lna_core ", ".subckt lna_signal "), "no subckt lna_core"),
    (("xc3 Z G3", "xc3b Z G3"), "no instance xc3"),
    (("xrzs Z ZS", "xrzs ZS Z"), "pin 1 of instance xrzs is on ZS, not on Z"),
    (("xm6 Z VG6 s6 VDD", "xm6 Z s6 VDD"), "pin 2 of instance xm6 is on s6"),
], ids=["subckt", "instance", "pin_node", "pin_moved"])
def test_lna_break_that_is_not_found_fails(edit, message):
    text = (ROOT / "cells" / "lna.spice").read_text()
    assert edit[0] in text
    with pytest.raises(LoopError, match=message):
        loop_margin.break_schematic(text.replace(edit[0], edit[1]))


def test_lna_breaks_read_their_nodes_through_the_ports():
    # Z and VG6 are ports of lna_core, so ngspice names them by lna's nets
    assert loop_margin.nets(ROOT / "cells" / "lna.spice") == {"z": "z", "servo": "vg6"}
    lines = loop_margin.control([("b1", [])], names={"z": "z", "servo": "vg6"})
    assert "alter @v.xdut.xcore.vloop_z[acmag] = 1" in lines and "let v_re = real(v(xdut.z))" in lines
    assert "let i_re = -real(v.xdut.xcore.vloop_servo#branch)" in lines
    assert "alter @i.xdut.xcore.iloop_servo[acmag] = 0" in lines and "let v_im = imag(v(xdut.vg6))" in lines


@pytest.mark.parametrize("edit, message", [
    (("xcore RFIN", "xsignal RFIN"), "break z: .*no path xcore below lna, at lna: subcircuit lna has no instance "
                                     "xcore"),
    (("ZR VG6 ENH ENB FAST FASTB VDD VSS lna_core", "ZR VG6 ENH ENB FAST FASTB VDD VSS lna_bias"),
     "break z: xcore is lna_bias, not lna_core"),
    (("xrzs Z ZS", "xrzs Z1 ZS"), None),
], ids=["path", "subckt", "node"])
def test_lna_break_whose_path_is_not_found_fails(tmp_path, edit, message):
    text = (ROOT / "cells" / "lna.spice").read_text()
    assert text.count(edit[0]) == 1
    schematic = tmp_path / "lna.spice"
    schematic.write_text(text.replace(edit[0], edit[1]))
    if message is None:
        # the node is still on its port, but the terminal moved off it
        with pytest.raises(LoopError, match="pin 1 of instance xrzs is on Z1, not on Z"):
            loop_margin.run_corner(corners()["tt"], tmp_path / "run", schematic)
        return
    with pytest.raises(LoopError, match=message):
        loop_margin.nets(schematic)
    results, problems = loop_margin.check(["tt"], tmp_path / "runs", schematic)
    assert results == [] and len(problems) == 1 and problems[0].startswith("tt: break z: ")


def test_break_on_a_net_that_is_not_there_fails(tmp_path):
    schematic = tmp_path / "lna.spice"
    schematic.write_text((ROOT / "cells" / "lna.spice").read_text())
    with pytest.raises(LoopError, match="break y: .*subcircuit lna_core has no net Y2"):
        loop_margin.nets(schematic, (Break("y", "lna_core", "Y2", (("xm2", 1),), "xcore"),))


def test_pin_beyond_the_instance_fails():
    text = ".subckt cell a b\nxm1 a b c d sg13_lv_nmos w=1u l=0.13u\nr1 a b 1k\n.ends cell\n"
    with pytest.raises(LoopError, match="instance xm1 has no pin 5"):
        loop_margin.break_schematic(text, (Break("x", "cell", "a", (("xm1", 5),)),))
    with pytest.raises(LoopError, match="instance r1 has no pin 3"):
        loop_margin.break_schematic(text, (Break("x", "cell", "a", (("r1", 3),)),))
    # a model name is not a pin
    with pytest.raises(LoopError, match="instance xm1 has no pin 5"):
        loop_margin.break_schematic(text.replace("d sg13", "a sg13"), (Break("x", "cell", "sg13_lv_nmos", (("xm1", 5),)),))


def test_continued_instance_is_moved():
    text = ".subckt cell a b\nxm1 b a c\n+ d sg13_lv_nmos w=1u\n.ends cell\n"
    moved = loop_margin.break_schematic(text, (Break("x", "cell", "a", (("xm1", 2),)),))
    assert "xm1 b loop_x c d sg13_lv_nmos w=1u" in moved


def test_surroundings_of_the_sp_bench():
    text = loop_margin.surroundings()
    assert "portnum" not in text.lower() and ".control" not in text
    assert "rvin rfin 0 50" in text and "rvout rfout 0 50" in text
    assert "iref pg 0 20u" in text and "ven en 0 {vdd}" in text


def test_bench_without_ports_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.param band=0\nrin rfin 0 50\n.control\n.endc\n.end\n")
    with pytest.raises(LoopError, match="0 .sp ports"):
        loop_margin.surroundings(bench)
    bench.write_text("* bench\nvin rfin 0 ac 1 portnum 1 z0 50\nvout rfout 0 portnum 2\n.control\n.endc\n")
    with pytest.raises(LoopError, match="no .param band"):
        loop_margin.surroundings(bench)
    with pytest.raises(LoopError, match="no bench"):
        loop_margin.surroundings(tmp_path / "none.sp")


def test_listed_by_name_or_pattern(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("lna:spec:t_en   a reason\ncheck:loop_margin   not built\n")
    assert loop_margin.listed(pending)
    pending.write_text("check:*   all of them\n")
    assert loop_margin.listed(pending)
    pending.write_text("check:loop_margin_other   another row\nlna:spec:t_en   reason naming check:loop_margin\n")
    assert not loop_margin.listed(pending)
    with pytest.raises(LoopError, match="no pending file"):
        loop_margin.listed(tmp_path / "none")


@pytest.mark.parametrize("listed, outcome, code", [
    (True, "miss", 0), (False, "miss", 1), (True, "pass", 0), (False, "pass", 0),
    (True, "broken", 2), (False, "broken", 2), (None, "miss", 2),
], ids=["listed_miss", "miss", "listed_pass", "pass", "listed_broken", "broken", "no_pending_file"])
def test_pending_rule(tmp_path, monkeypatch, capsys, listed, outcome, code):
    outcomes = {"miss": ([result("tt", "z", 30.0), fast("tt", 60.0)], []),
                "pass": ([result("tt", "z", 60.0), fast("tt", 60.0)], []),
                "broken": ([result("tt", "z", 60.0), fast("tt", 60.0)], ["ss_hot_low: no record"])}
    monkeypatch.setattr(loop_margin, "check", lambda *arguments: outcomes[outcome])
    pending = tmp_path / "pending"
    if listed is not None:
        pending.write_text("check:loop_margin   reason\n" if listed else "lna:spec:t_en   reason\n")
    assert loop_margin.main(["--corner", "tt", "--pending", str(pending), "--folder", str(tmp_path)]) == code
    printed = capsys.readouterr().out
    if listed is not None:
        assert "loop_margin_tt_b2_z_deg = " in printed
    if outcome != "broken" and listed is not None:
        assert "loop_margin_deg = " in printed


@pytest.mark.parametrize("missing", ["normal", "fast"])
def test_a_mode_without_results_fails(tmp_path, monkeypatch, missing):
    found = [item for item in (result("tt", "z", 60.0), fast("tt", 60.0)) if item.mode != missing]
    monkeypatch.setattr(loop_margin, "check", lambda *arguments: (found, []))
    assert loop_margin.main(["--corner", "tt", "--folder", str(tmp_path)]) == 2


def test_unknown_corner_fails(tmp_path):
    assert loop_margin.main(["--corner", "nocorner", "--folder", str(tmp_path)]) == 2


PENDING = ROOT / "signoff" / "pending"


@pytest.mark.xfail(loop_margin.listed(PENDING), raises=AssertionError, strict=True,
                   reason=f"{loop_margin.PENDING_ROW} is listed in signoff/pending")
def test_lna_loop_margin(tmp_path):
    names = list(corners())
    results, problems = loop_margin.check(names, tmp_path, workers=2)
    if problems:
        raise LoopError("; ".join(problems))
    assert len(results) == len(names) * len(loop_margin.BANDS) * len(loop_margin.BREAKS)
    for item in results:
        print("\n".join(item.lines()))
    found = loop_margin.misses(results)
    assert not found, found


FAST_DEVICES = {"xmf4": "hold_fast", "xmf10": "hold_fast", "xmf4p": "hold_fastb", "xmf10p": "hold_fastb"}


def test_lna_fast_hold_moves_only_the_transmission_gates():
    original = (ROOT / "cells" / "lna.spice").read_text()
    text = loop_margin.hold_fast(loop_margin.break_schematic(original, loop_margin.FAST_BREAKS))
    before = {line.split()[0]: line.split() for line in original.splitlines() if line.split()}
    after = {line.split()[0]: line.split() for line in text.splitlines() if line.split()}
    for device, net in FAST_DEVICES.items():
        assert after[device][2] == net, device
        assert after[device][:2] + after[device][3:] == before[device][:2] + before[device][3:], device
    # the dwell timer and FAST's own inverter keep FASTB, and the servo's break is still there
    for device in ("xmtf", "xmi5p", "xmi5q", "xmi5n", "xmi5m"):
        assert after[device] == before[device], device
    assert after["xm6"][2] == "loop_servo" and after["xc3"][1] == "Z" and after["xrzs"][1] == "Z"
    assert "vloop_z" not in after
    changed = [name for name in before if name in after and after[name] != before[name]]
    assert sorted(changed) == sorted([*FAST_DEVICES, "xm6"])
    assert after["vhold_fast"] == ["vhold_fast", "hold_fast", "VDD", "dc", "0"]
    assert after["vhold_fastb"] == ["vhold_fastb", "hold_fastb", "VSS", "dc", "0"]
    body = text[text.index(".subckt lna_core "):]
    assert body.index("vhold_fastb") < body.index(".ends lna_core")


@pytest.mark.parametrize("edit, message", [
    ((".subckt lna ", ".subckt lna_core "), "no subckt lna"),
    ((".subckt lna_core ", ".subckt lna_signal "), "no subckt lna_core"),
    (("xmf10 VB10 FAST G10", "xmf10 VB10 ENH G10"), "the transmission gates are xmf4, xmf4p, not xmf4, xmf4p, "
                                                     "xmf10, xmf10p"),
    (("xmtf tdr FASTB VDD VDD sg13_lv_pmos", "xmtf tdr FASTB VDD VDD sg13_lv_pmos\nxmtn tdr FAST VDD VSS sg13_lv_nmos"),
     "the transmission gates are xmf10, xmf10p, xmf4, xmf4p, xmtf, xmtn, not"),
    (("xmf4p VB4 FASTB G4", "xmf4p VB4 ENB G4"), "xmf4 has no pmos gated by FASTB across VB4 and G4"),
    (("xmf10p VB10 FASTB G10", "xmf10p VB10 FASTB G4"), "xmf10 has no pmos gated by FASTB across VB10 and G10"),
    (("xmf4 VB4 FAST G4 VSS sg13_lv_nmos", "xmf4 VB4 FAST G4 VDD sg13_lv_pmos"), "xmf4 is a pmos"),
], ids=["subckt", "core", "one_gate_left", "one_gate_more", "partner_gate", "partner_nets", "polarity"])
def test_lna_fast_hold_that_is_not_found_fails(edit, message):
    text = (ROOT / "cells" / "lna.spice").read_text()
    assert edit[0] in text
    with pytest.raises(LoopError, match=re.escape(message)):
        loop_margin.hold_fast(text.replace(edit[0], edit[1]))


def test_missing_fast_net_fails():
    text = (ROOT / "cells" / "lna.spice").read_text().replace(" FAST G", " ENH G")
    with pytest.raises(LoopError, match="fast hold on FAST: no mosfet in subckt lna or below it has its gate on FAST"):
        loop_margin.hold_fast(text)


def test_missing_fast_net_fails_the_check(tmp_path):
    schematic = tmp_path / "lna.spice"
    schematic.write_text((ROOT / "cells" / "lna.spice").read_text().replace(" FAST G", " ENH G"))
    results, problems = loop_margin.check(["tt"], tmp_path / "runs", schematic, modes=("fast",))
    assert results == []
    (problem,) = problems
    assert problem.startswith("tt: fast hold on FAST: no mosfet")


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(LoopError, match="no mode slow"):
        loop_margin.run_corner(corners()["tt"], tmp_path, modes=("normal", "slow"))


def test_fast_mode_labels():
    assert [label for label, _ in loop_margin.band_settings(mode="fast")] == ["b1_fast", "b2_fast"]
    assert [label for label, _ in loop_margin.band_settings()] == ["b1", "b2"]
    assert fast("tt", 30.0).label == "tt_b2_fast_servo"


def test_rows_by_name_or_pattern(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("check:fast_start_loop   FAST held high\n")
    assert loop_margin.listed(pending, loop_margin.FAST_ROW)
    assert not loop_margin.listed(pending)
    pending.write_text("check:loop_margin   FAST low\n")
    assert loop_margin.listed(pending) and not loop_margin.listed(pending, loop_margin.FAST_ROW)
    pending.write_text("check:*   all of them\n")
    assert loop_margin.listed(pending) and loop_margin.listed(pending, loop_margin.FAST_ROW)


def fast(corner, degrees, frequency=5e7):
    return Result(corner, "b2_fast", "servo", Crossing(frequency, degrees), 1.2, 2e7, None, "fast")


@pytest.mark.parametrize("rows, normal, fast_degrees, code", [
    ("check:fast_start_loop", 60.0, 30.0, 0),
    ("", 60.0, 30.0, 1),
    ("check:loop_margin", 60.0, 30.0, 1),
    ("check:fast_start_loop", 30.0, 60.0, 1),
    ("check:loop_margin check:fast_start_loop", 30.0, 30.0, 0),
    ("check:*", 30.0, 30.0, 0),
    ("check:fast_start_loop", 60.0, 60.0, 0),
    ("", 60.0, 60.0, 0),
    ("", 60.0, 45.0, 0),
    ("", 60.0, 44.99, 1),
], ids=["listed_miss", "miss", "other_row_listed", "normal_miss", "both_listed", "pattern", "listed_pass", "pass",
        "at_limit", "past_limit"])
def test_pending_rule_of_both_rows(tmp_path, monkeypatch, capsys, rows, normal, fast_degrees, code):
    outcome = ([result("tt", "servo", normal), fast("tt", fast_degrees)], [])
    monkeypatch.setattr(loop_margin, "check", lambda *arguments: outcome)
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}   reason\n" for row in rows.split()) or "lna:spec:t_en   reason\n")
    assert loop_margin.main(["--corner", "tt", "--pending", str(pending), "--folder", str(tmp_path)]) == code
    printed = capsys.readouterr()
    assert f"loop_margin_tt_b2_fast_servo_deg = {fast_degrees:.2f}" in printed.out
    assert f"loop_margin_deg = {normal:.2f}" in printed.out
    assert f"loop_margin_fast_deg = {fast_degrees:.2f}" in printed.out
    if fast_degrees < 45:
        assert "tt_b2_fast_servo" in printed.err
    if rows == "check:fast_start_loop" and fast_degrees >= 45:
        assert "still lists check:fast_start_loop" in printed.err


@pytest.mark.parametrize("listed", [True, False], ids=["listed", "not_listed"])
def test_broken_fast_run_fails_either_way(tmp_path, monkeypatch, listed):
    outcome = ([result("tt", "servo", 60.0)], ["ff_hot_high: fast hold on FAST: no mosfet"])
    monkeypatch.setattr(loop_margin, "check", lambda *arguments: outcome)
    pending = tmp_path / "pending"
    pending.write_text("check:fast_start_loop   reason\n" if listed else "lna:spec:t_en   reason\n")
    assert loop_margin.main(["--corner", "tt", "--pending", str(pending), "--folder", str(tmp_path)]) == 2


@pytest.mark.parametrize("order", [(50.0, 44.0), (44.0, 50.0)])
def test_least_of_the_fast_mode_in_both_orders(tmp_path, monkeypatch, capsys, order):
    # the fast mode's least stays apart from the normal mode's, whatever the order
    outcome = ([fast("tt", order[0]), result("tt", "servo", 40.0), fast("ff_hot_high", order[1])], [])
    monkeypatch.setattr(loop_margin, "check", lambda *arguments: outcome)
    pending = tmp_path / "pending"
    pending.write_text("check:loop_margin   reason\n")
    assert loop_margin.main(["--corner", "tt", "--pending", str(pending), "--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "loop_margin_fast_deg = 44.00" in printed.out and "loop_margin_deg = 40.00" in printed.out
    worst = "tt_b2_fast_servo" if order[0] == 44.0 else "ff_hot_high_b2_fast_servo"
    (miss,) = [line for line in printed.err.splitlines() if "fast_servo" in line]
    assert miss.startswith("loop_margin: 44.00 degrees at a crossing at " + worst)


def kick_ring(folder, corner, band=1):
    """Frequency and damping of Z's ringing after a 2 ns current pulse into Z, with FAST held high."""
    text = loop_margin.hold_fast((ROOT / "cells" / "lna.spice").read_text())
    assert text.count("\n.ends lna_core\n") == 1
    text = text.replace("\n.ends lna_core\n", "\nikick 0 Z pulse(0 20u 200n 0.5n 0.5n 2n 1)\n.ends lna_core\n")
    folder.mkdir(parents=True)
    (folder / "lna_kick.spice").write_text(text)
    circuit = (f"* kick at Z with FAST held high, at {corner.name}\n{corner.header()}.include lna_kick.spice\n"
               f"{loop_margin.surroundings()}")
    commands = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"alterparam band={band}", "reset",
                "tran 0.1n 400n", "let z = v(xdut.z)", "wrdata kick.txt z"]
    (folder / "kick.sp").write_text(circuit + ".control\n" + "\n".join(commands) + "\n.endc\n.end\n")
    loop_margin.run_ngspice(folder, "kick.sp")

    rows = [[float(word) for word in row.split()] for row in (folder / "kick.txt").read_text().splitlines()[1:]]
    rest = [value for time, value in rows if 150e-9 < time < 199e-9]
    after = [(time, value - sum(rest) / len(rest)) for time, value in rows if time > 205e-9]
    peaks = [after[index] for index in range(1, len(after) - 1)
             if after[index][1] > 0 and after[index - 1][1] < after[index][1] >= after[index + 1][1]]
    assert len(peaks) >= 4, peaks
    first, last = peaks[0], peaks[3]
    decrement = math.log(first[1] / last[1]) / 3
    return 3 / (last[0] - first[0]), decrement / math.sqrt(4 * math.pi ** 2 + decrement ** 2)


@pytest.mark.parametrize("name", ["tt", "ff_cold_high"])
def test_fast_servo_break_against_a_kick(tmp_path, name):
    # the closed loop's least-damped pair from a transient, against each break's second-order loop
    corner = corners()[name]
    results = loop_margin.run_corner(corner, tmp_path / "loop", modes=("fast",), fast_breaks=loop_margin.BREAKS)
    ring_hz, ring_damping = kick_ring(tmp_path / "kick", corner)
    pairs = {}
    for item in results:
        if item.band == "b2_fast":
            natural, damping = loop_margin.second_order(item.crossing.frequency, item.crossing.margin)
            pairs[item.name] = (natural * math.sqrt(1 - damping ** 2), damping)
            print(f"{name} {item.name}: {item.crossing.margin:.2f} deg, ringing {pairs[item.name][0]:.4g} Hz, "
                  f"damping {damping:.3f}")
    print(f"{name} kick: ringing {ring_hz:.4g} Hz, damping {ring_damping:.3f}")
    assert pairs["servo"][0] == pytest.approx(ring_hz, rel=0.05)
    assert pairs["servo"][1] == pytest.approx(ring_damping, rel=0.2)
    assert pairs["z"][1] > 2 * ring_damping


@pytest.mark.xfail(loop_margin.listed(PENDING, loop_margin.FAST_ROW), raises=AssertionError, strict=True,
                   reason=f"{loop_margin.FAST_ROW} is listed in signoff/pending")
def test_lna_fast_start_loop(tmp_path):
    names = list(corners())
    results, problems = loop_margin.check(names, tmp_path, workers=2, modes=("fast",))
    if problems:
        raise LoopError("; ".join(problems))
    assert len(results) == len(names) * len(loop_margin.BANDS) * len(loop_margin.FAST_BREAKS)
    assert {item.mode for item in results} == {"fast"}
    for item in results:
        print("\n".join(item.lines()))
    found = loop_margin.misses(results)
    assert not found, found
