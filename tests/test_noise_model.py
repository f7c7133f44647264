import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from slatik.sizing.noise import (
    BOLTZMANN, ROOM, T0, Device, Lna, decibels, degenerated_noise, eq3_output_noise, eq4_gain,
    eq6_noise, eq6_printed, first_point, input_resistance, noise_factor, s11_db,
)
from tests.figures import read_printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TIMEOUT = 120
NF_TOLERANCE_DB = 0.3


def ohms(noise, temperature=T0):
    """Noise voltage density as the resistance that makes it at temperature."""
    return noise / (4 * BOLTZMANN * temperature)


# hand calculations, every device and resistor at 290 K

def test_terms_at_y_and_x_by_hand():
    m2 = Device(gm=0.020, gmb=0.0, gds=0.0, gamma=0.8)
    m1 = Device(gm=0.010, gmb=0.001, gds=0.0, gamma=1.0)
    m3 = Device(gm=0.004, gmb=0.0005, gds=0.0005, gamma=0.9)
    m12 = Device(gm=0.008, gmb=0.001, gds=0.001, gamma=1.2)
    lna = Lna(m2, rs=50, temperature=T0, m1=m1, r1=100, m3=m3, rf=200, m12=m12, r12=150, load=2000)
    terms = {name: ohms(value) for name, value in lna.terms().items()}

    # weights, ohm^2: X gets Rs^2 = 2500, M2 1/gm2^2 = 2500, Y ((1 + gm2 Rs)/gm2)^2 = (2/0.02)^2 = 10000
    assert lna.weight_y() == pytest.approx(4.0)

    # M2: gamma gm = 0.8 * 0.02 = 0.016 S, times 2500 = 40 ohm
    assert terms["m2"] == pytest.approx(40.0)

    # M1 with R1: ge = 10 + 1 = 11 mS, 1 + ge R1 = 2.1
    # channel 1.0 * 0.010 / 2.1^2 = 2.2676e-3 S, times 2500 = 5.669 ohm
    # R1 100 * 0.011^2 / 2.1^2 = 2.7438e-3 S, times 2500 = 6.859 ohm
    assert terms["m1"] == pytest.approx(5.669, rel=1e-3)
    assert terms["r1"] == pytest.approx(6.859, rel=1e-3)

    # M3 through Rf: ge = 4 + 0.5 + 0.5 = 5 mS, 1 + ge Rf = 2
    # channel 0.9 * 0.004 / 4 = 9e-4 S, times 10000 = 9 ohm
    # Rf 200 * 0.005^2 / 4 = 1.25e-3 S, times 10000 = 12.5 ohm
    assert terms["m3"] == pytest.approx(9.0)
    assert terms["rf"] == pytest.approx(12.5)

    # M12 with R12: ge = 8 + 1 + 1 = 10 mS, 1 + ge R12 = 2.5
    # channel 1.2 * 0.008 / 6.25 = 1.536e-3 S, times 10000 = 15.36 ohm
    # R12 150 * 0.010^2 / 6.25 = 2.4e-3 S, times 10000 = 24 ohm
    assert terms["m12"] == pytest.approx(15.36)
    assert terms["r12"] == pytest.approx(24.0)

    # load 1/2000 = 5e-4 S, times 10000 = 5 ohm
    assert terms["load"] == pytest.approx(5.0)

    # total 118.388 ohm, F = 1 + 118.388/50 = 3.3678
    assert sum(terms.values()) == pytest.approx(118.388, rel=1e-4)
    assert lna.noise_factor() == pytest.approx(3.3678, rel=1e-4)
    assert lna.noise_figure_db() == pytest.approx(10 * math.log10(3.3678), abs=1e-3)


def test_weights_with_output_conductances_by_hand():
    # G = gm2 + gmb2 + gds2 = 20 + 2 + 2 = 24 mS
    # M1 shunt at X: gds1 / (1 + (gm1 + gmb1 + gds1) R1) = 1e-3 / (1 + 0.012 * 100) = 1/2200 S
    # GS = 1/50 + 1/2200 = 0.0204545 S
    m2 = Device(gm=0.020, gmb=0.002, gds=0.002, gamma=1.0)
    m1 = Device(gm=0.010, gmb=0.001, gds=0.001, gamma=0.0)
    lna = Lna(m2, rs=50, temperature=T0, m1=m1, r1=100, load=400, load_noisy=True)
    terms = lna.terms()

    # M2 referred by Rs GS / G = 50 * 0.0204545 / 0.024 = 42.614 ohm
    # 0.020 S * 42.614^2 = 36.319 ohm
    assert ohms(terms["m2"]) == pytest.approx(36.319, rel=1e-4)

    # Y referred by Rs (GS + G) / G = 50 * 0.0444545 / 0.024 = 92.614 ohm
    # load 1/400 S * 92.614^2 = 21.443 ohm
    assert ohms(terms["load"]) == pytest.approx(21.443, rel=1e-4)

    # R1 at X referred by Rs = 50 ohm: 100 * 0.012^2 / 2.2^2 = 2.9752e-3 S, times 2500 = 7.438 ohm
    assert ohms(terms["r1"]) == pytest.approx(7.438, rel=1e-3)
    assert ohms(terms["m1"]) == 0.0


def test_cancelling_branch_by_hand():
    # vs = 1 V: vx = 1/(1 + gm2 Rs) = 0.5 V, M2 draws 10 mA from Y, vy = 10 mA * 400 = 4 V
    # current into Z: gm4 vy + gm10 vx = 0.010 * 4 + 0.040 * 0.5 = 0.06 A
    m2 = Device(gm=0.020, gmb=0.0, gds=0.0, gamma=0.8)
    m4 = Device(gm=0.010, gmb=0.0, gds=0.0, gamma=1.0)
    m10 = Device(gm=0.040, gmb=0.0, gds=0.0, gamma=1.0)
    with_m10 = Lna(m2, rs=50, temperature=T0, load=400, m4=m4, m10=m10)
    terms = {name: ohms(value) for name, value in with_m10.terms().items()}

    # M2's 1 A: vx = 1/0.04 = 25 V, 0.5 A left at Y so vy = -200 V
    # at Z 0.010 * -200 + 0.040 * 25 = -1 A, referred (1/0.06)^2 = 277.78 ohm^2
    # 0.016 S * 277.78 = 4.444 ohm
    assert terms["m2"] == pytest.approx(4.4444, rel=1e-4)

    # load's 1 A at Y: vy = 400 V, at Z 4 A, (4/0.06)^2 = 4444.4 ohm^2, times 1/400 S = 11.111 ohm
    assert terms["load"] == pytest.approx(11.111, rel=1e-4)

    # at Z directly: M4 0.010 / 0.06^2 = 2.778 ohm, M10 0.040 / 0.06^2 = 11.111 ohm
    assert terms["m4"] == pytest.approx(2.7778, rel=1e-4)
    assert terms["m10"] == pytest.approx(11.111, rel=1e-4)

    # without M10 the current into Z is 0.04 A: M2 (2/0.04)^2 * 0.016 = 40, load 25, M4 0.010/0.04^2 = 6.25
    without = {name: ohms(value) for name, value in Lna(m2, rs=50, temperature=T0, load=400, m4=m4).terms().items()}
    assert without == pytest.approx({"m2": 40.0, "load": 25.0, "m4": 6.25})

    # M2 cancels at gm10 Rs = gm4 ZY, so gm10 = 0.010 * 400 / 50 = 80 mS
    balanced = Lna(m2, rs=50, temperature=T0, load=400, m4=m4, m10=Device(0.080, 0.0, 0.0, 1.0))
    assert balanced.terms()["m2"] == pytest.approx(0.0, abs=1e-30)


def test_full_model_is_eq6_with_the_weight_on_y():
    m2 = Device(gm=0.022, gmb=0.0, gds=0.0, gamma=0.9)
    m3 = Device(gm=0.006, gmb=0.0, gds=0.0, gamma=1.1)
    for rs in (50.0, 30.0):
        terms = Lna(m2, rs=rs, m3=m3, rf=180).terms()
        eq6 = eq6_noise(m2.gm, m3.gm, 180, m2.gamma, m3.gamma)
        eq6_m2 = eq6_noise(m2.gm, m3.gm, 180, m2.gamma, 0.0) - eq6_noise(m2.gm, m3.gm, 180, 0.0, 0.0)
        weight = (1 + m2.gm * rs) ** 2
        assert terms["m2"] == pytest.approx(eq6_m2, rel=1e-12, abs=0)
        assert terms["m3"] + terms["rf"] == pytest.approx((eq6 - eq6_m2) * weight, rel=1e-12, abs=0)


# eq. (6) of the study

PARAMETER_SETS = [
    dict(gm2=0.020, gm3=0.005, rf=200.0, gamma2=0.8, gamma3=1.0, rout=1000.0),
    dict(gm2=0.025, gm3=0.003, rf=350.0, gamma2=1.1, gamma3=0.7, rout=3300.0),
]


def m3_term_eq3(gm3, rf, gamma3, rout, temperature=ROOM):
    """M3's term of eq. (3): 4 k T gamma3 gm3 (1 / (1 + gm3 Rf))^2 Rout^2."""
    return 4 * BOLTZMANN * temperature * gamma3 * gm3 * (1 / (1 + gm3 * rf)) ** 2 * rout ** 2


def m3_term_eq6(gm2, gm3, rf, gamma3, temperature=ROOM):
    with_m3 = eq6_noise(gm2, gm3, rf, 0.0, gamma3, temperature)
    return with_m3 - eq6_noise(gm2, gm3, rf, 0.0, 0.0, temperature)


@pytest.mark.parametrize("values", PARAMETER_SETS)
def test_m3_term_is_gm3_over_gm2_squared(values):
    # eq. (3)'s M3 term over |Av|^2 = (gm2 Rout)^2: Rout^2 cancels and 1/gm2^2 stays
    gm2, gm3, rf, gamma3, rout = (values[key] for key in ("gm2", "gm3", "rf", "gamma3", "rout"))
    referred = m3_term_eq3(gm3, rf, gamma3, rout) / eq4_gain(gm2, rout) ** 2
    expected = 4 * BOLTZMANN * ROOM * gamma3 * gm3 / gm2 ** 2 / (1 + gm3 * rf) ** 2
    assert referred == pytest.approx(expected, rel=1e-12, abs=0)
    assert m3_term_eq6(gm2, gm3, rf, gamma3) == pytest.approx(referred, rel=1e-12, abs=0)

    # a different Rout gives the same input noise
    other = m3_term_eq3(gm3, rf, gamma3, 2.7 * rout) / eq4_gain(gm2, 2.7 * rout) ** 2
    assert other == pytest.approx(referred, rel=1e-12, abs=0)


@pytest.mark.parametrize("values", PARAMETER_SETS)
def test_eq3_over_eq4_is_eq6(values):
    arguments = {key: values[key] for key in ("gm2", "gm3", "rf", "gamma2", "gamma3")}
    for rout in (values["rout"], 4.1 * values["rout"]):
        output = eq3_output_noise(**arguments, rout=rout)
        assert output / eq4_gain(values["gm2"], rout) ** 2 == pytest.approx(eq6_noise(**arguments), rel=1e-12, abs=0)


def test_printed_form_differs():
    arguments = dict(gm2=0.020, gm3=0.005, rf=200.0, gamma2=0.8, gamma3=1.0)
    consistent, printed = eq6_noise(**arguments), eq6_printed(**arguments)
    assert printed != pytest.approx(consistent, rel=0.01, abs=0)

    # printed less consistent is the M3 term times (gm2 - 1) in SI units, so it is not a resistance
    kt4 = 4 * BOLTZMANN * ROOM
    m3_consistent = kt4 * 1.0 * 0.005 / 0.020 ** 2 / (1 + 0.005 * 200) ** 2
    assert printed - consistent == pytest.approx(m3_consistent * (0.020 - 1), rel=1e-9, abs=0)

    # doubling gm2 quarters the consistent M3 term and halves the printed one
    doubled = dict(arguments, gm2=0.040)
    m3_printed = eq6_printed(**arguments) - eq6_printed(**dict(arguments, gamma3=0.0))
    m3_printed_doubled = eq6_printed(**doubled) - eq6_printed(**dict(doubled, gamma3=0.0))
    assert m3_printed_doubled / m3_printed == pytest.approx(0.5)
    assert m3_term_eq6(0.040, 0.005, 200.0, 1.0) / m3_term_eq6(0.020, 0.005, 200.0, 1.0) == pytest.approx(0.25)


# DR3's passive case

def test_passive_case_of_dr3():
    # the figures 1.40 and 1.10 follow from a noiseless M2 (gamma2 = 0) with gm2 = 20 mS = 1/Rs
    # and a 500 ohm load at 290 K: 1 + 4 * 50/500 and 1 + 50/500
    ideal = Device(gm=0.020, gmb=0.0, gds=0.0, gamma=0.0)
    full = Lna(ideal, rs=50, temperature=T0, load=500)
    assert full.noise_factor() == pytest.approx(1.40, abs=1e-9)

    # eq. (6) holds the load as Rf with gm3 so large that M3 is a short: Rf gm3^2 / (1 + gm3 Rf)^2 -> 1/Rf
    assert noise_factor(eq6_noise(0.020, 1e6, 500, 0.0, 0.0, T0)) == pytest.approx(1.10, abs=1e-6)

    # the same load as an ideal follower and Rf in the full model
    follower = Lna(ideal, rs=50, temperature=T0, m3=Device(1e6, 0.0, 0.0, 0.0), rf=500)
    assert follower.noise_factor() == pytest.approx(1.40, abs=1e-6)


def test_noiseless_load_gives_both_forms_alike():
    # with the load noiseless only M2 is left, which both forms refer by 1/gm2^2
    m2 = Device(gm=0.020, gmb=0.0, gds=0.0, gamma=0.8)
    full = Lna(m2, rs=50, temperature=T0, load=500, load_noisy=False)
    eq6 = noise_factor(eq6_noise(0.020, 0.005, 0.0, 0.8, 0.0, T0))
    assert full.noise_factor() == pytest.approx(1.80)
    assert eq6 == pytest.approx(1.80, abs=1e-6)


# input resistance and S11

def test_input_resistance_by_hand():
    # rds2 = 500 ohm, ZY = 400 ohm: (500 + 400) / (1 + 0.024 * 500) = 900 / 13 = 69.231 ohm
    m2 = Device(gm=0.020, gmb=0.004, gds=0.002, gamma=1.0)
    rin = input_resistance(m2, 400)
    assert rin == pytest.approx(900 / 13)
    # S11 = (69.231 - 50) / (69.231 + 50) = 0.16129, -15.85 dB
    assert s11_db(rin) == pytest.approx(20 * math.log10(19.231 / 119.231), abs=1e-3)
    assert Lna(m2, load=400).input_resistance() == pytest.approx(900 / 13)


def test_input_resistance_without_output_conductance():
    assert input_resistance(Device(0.018, 0.002, 0.0, 1.0), 400) == pytest.approx(50.0)
    assert s11_db(50.0) == -math.inf


@pytest.mark.parametrize("zy, above", [(400.0, False), (500.0, True)])
def test_large_zy_fails_s11_of_dr9(zy, above):
    # a device of low output resistance, rds2 = 333.3 ohm, gm2 + gmb2 = 22 mS, 1 + 0.022 * 333.3 = 8.333
    # ZY 500: Rin = 833.3 / 8.333 = 100 ohm, S11 = 50/150, -9.54 dB
    # ZY 400: Rin = 733.3 / 8.333 = 88 ohm, S11 = 38/138, -11.20 dB
    m2 = Device(gm=0.020, gmb=0.002, gds=0.003, gamma=1.0)
    rin = input_resistance(m2, zy)
    assert rin == pytest.approx({400.0: 88.0, 500.0: 100.0}[zy])
    assert (s11_db(rin) > -10) is above


# first point

def test_first_point_by_hand():
    # gm3 = 1 / (ZY - Rf) = 1/150 S, gm3' = (1/150) / (1 + 250/150) = 2.5 mS = 1/400
    m2 = Device(gm=0.020, gmb=0.002, gds=0.002, gamma=0.8)
    point = first_point(m2, zy=400, rf=250, gamma3=0.8, temperature=T0)
    assert point.gm3 == pytest.approx(1 / 150)
    assert point.gm3_effective == pytest.approx(1 / 400)

    # Rin = (1 + 0.002 * 400) / 0.024 = 75 ohm, S11 = 25/125, -13.98 dB
    assert point.rin == pytest.approx(75.0)
    assert point.s11_db == pytest.approx(20 * math.log10(0.2))

    # Y: M3 0.8 * (1/150) / (8/3)^2 = 7.5e-4 S, Rf 250 / 150^2 / (8/3)^2 = 1.5625e-3 S, 2.3125e-3 S
    # full model: M2 0.016 / 0.024^2 = 27.778 ohm, Y 2.3125e-3 * (50 * 0.044 / 0.024)^2 = 19.431 ohm
    # F = 1 + 47.209/50 = 1.94418
    assert point.nf_db == pytest.approx(10 * math.log10(1.94418), abs=1e-4)
    # eq. (6): 0.8/0.02 = 40 ohm, 2.3125e-3 / 0.02^2 = 5.781 ohm, F = 1 + 45.781/50 = 1.91563
    assert point.nf_eq6_db == pytest.approx(10 * math.log10(1.91563), abs=1e-4)


def test_first_point_needs_zy_above_rf():
    m2 = Device(gm=0.020, gmb=0.0, gds=0.0, gamma=0.8)
    with pytest.raises(ValueError, match="no gm3 gives"):
        first_point(m2, zy=250, rf=250, gamma3=0.8)
    assert first_point(m2, zy=250.001, rf=250, gamma3=0.8).gm3 == pytest.approx(1000.0)


# missing or garbled input

GOOD = dict(gm=0.02, gmb=0.002, gds=0.002, gamma=0.8)


@pytest.mark.parametrize("change", [
    {"gm": 0.0}, {"gm": -0.02}, {"gm": None}, {"gmb": -1e-3}, {"gds": None}, {"gamma": -0.1},
    {"gamma": float("nan")}, {"gm": float("inf")}, {"gm": "20m"}, {"gm": True},
])
def test_device_garbled(change):
    with pytest.raises(ValueError):
        Device(**dict(GOOD, **change))


def test_device_missing_field():
    with pytest.raises(TypeError):
        Device(gm=0.02, gmb=0.002, gds=0.002)


@pytest.mark.parametrize("change, message", [
    ({"rs": 0.0}, "rs"),
    ({"rs": None}, "rs"),
    ({"temperature": 0.0}, "temperature"),
    ({"m2": None}, "m2"),
    ({"m2": 0.02}, "m2"),
    ({"rf": 200.0}, "rf is given without m3"),
    ({"r1": -1.0}, "r1"),
    ({"load": 0.0}, "load"),
    ({"load": None, "m3": None}, "node Y has no load"),
    ({"m10": Device(**GOOD), "m4": None}, "m10 is given without m4"),
    ({"m3": "M3"}, "m3"),
    ({"load_noisy": None}, "load_noisy"),
])
def test_lna_garbled(change, message):
    m2 = Device(gm=0.02, gmb=0.0, gds=0.0, gamma=0.8)
    arguments = dict(m2=m2, rs=50.0, load=400.0)
    arguments.update(change)
    with pytest.raises(ValueError, match=message):
        Lna(**arguments)


@pytest.mark.parametrize("call", [
    lambda: eq6_noise(0.0, 0.005, 200, 0.8, 1.0),
    lambda: eq6_noise(0.02, -0.005, 200, 0.8, 1.0),
    lambda: eq6_noise(0.02, 0.005, None, 0.8, 1.0),
    lambda: eq6_printed(0.02, 0.005, 200, None, 1.0),
    lambda: eq3_output_noise(0.02, 0.005, 200, 0.8, 1.0, 0.0),
    lambda: eq4_gain(0.02, None),
    lambda: noise_factor(1e-18, rs=0.0),
    lambda: noise_factor(None),
    lambda: decibels(0.0),
    lambda: input_resistance(None, 400),
    lambda: input_resistance(Device(**GOOD), -1.0),
    lambda: s11_db(0.0),
    lambda: first_point(Device(**GOOD), zy=None, rf=250, gamma3=0.8),
    lambda: first_point(Device(**GOOD), zy=400, rf=250, gamma3=None),
])
def test_functions_garbled(call):
    with pytest.raises(ValueError):
        call()


def test_degenerated_noise_without_resistor():
    channel, resistor = degenerated_noise(Device(**GOOD), 0.0, T0)
    assert channel / (4 * BOLTZMANN * T0) == pytest.approx(0.8 * 0.02)
    assert resistor == 0.0


# against ngspice .noise

def run_ngspice(deck, folder, names, extra=None):
    if not SPICEINIT.is_file():
        pytest.fail(f"no kit .spiceinit at {SPICEINIT}")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    shutil.copy(deck, folder / deck.name)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran {deck.name} for more than {TIMEOUT} s")
    output = result.stdout + result.stderr
    (folder / f"{deck.stem}.out").write_text(output)
    assert result.returncode == 0, output
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    assert not errors, errors
    return read_printed(output, names)


def instance_size(deck, instance):
    match = re.search(rf"^{instance} .* sg13_lv_nmos w=(\S+) l=(\S+) ng=(\d+)\s*$", deck.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{deck.name} has no sg13_lv_nmos {instance} with w, l and ng")
    return match.groups()


def element_value(deck, element):
    match = re.search(rf"^{element} \S+ \S+ ([0-9.]+)(?:\s|$)", deck.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{deck.name} has no element {element} with a value in ohm")
    return float(match.group(1))


DEVICE_FIGURES = ("gm", "gmb", "gds", "id", "vd", "vg", "vs", "vb")


def measured_device(folder, deck, name, op):
    """gm, gmb and gds from the circuit's .op, gamma from .noise of the device alone at the same terminals."""
    width, length, fingers = instance_size(deck, f"x{name}")
    bias = (f".param drain={op[f'{name}_vd']:.9g} gate={op[f'{name}_vg']:.9g} source={op[f'{name}_vs']:.9g} "
            f"bulk={op[f'{name}_vb']:.9g} width={width} length={length} fingers={fingers}\n")
    alone = run_ngspice(CASES / "device.sp", folder / name, ("dut_gm", "dut_id", "drain_noise"), {"bias.inc": bias})
    assert alone["dut_gm"] == pytest.approx(op[f"{name}_gm"], rel=1e-4)
    assert alone["dut_id"] == pytest.approx(op[f"{name}_id"], rel=1e-4)
    gamma = alone["drain_noise"] ** 2 / (4 * BOLTZMANN * ROOM * op[f"{name}_gm"])
    return Device(op[f"{name}_gm"], op[f"{name}_gmb"], op[f"{name}_gds"], gamma)


def simulated_nf(figures, rs):
    # the source resistor runs at 290 K, so the input noise holds the source's own 4 k T0 Rs
    return decibels(figures["input_noise"] ** 2 / (4 * BOLTZMANN * T0 * rs))


def compare(tmp_path_factory, circuit, names, build):
    deck = CASES / f"{circuit}.sp"
    folder = tmp_path_factory.mktemp(circuit)
    printed = [f"{name}_{figure}" for name in names for figure in DEVICE_FIGURES] + ["input_noise", "output_noise"]
    figures = run_ngspice(deck, folder / "circuit", printed)
    devices = {name: measured_device(folder, deck, name, figures) for name in names}
    rs = element_value(deck, "rs")
    model = build(deck, devices, rs)
    simulated = simulated_nf(figures, rs)
    for name, device in devices.items():
        print(f"{circuit} {name}: gm={device.gm * 1e3:.3f} mS gmb={device.gmb * 1e3:.3f} mS "
              f"gds={device.gds * 1e3:.3f} mS gamma={device.gamma:.3f}")
    terms = ", ".join(f"{name}={value / (4 * BOLTZMANN * T0 * rs):.4f}" for name, value in model.terms().items())
    print(f"{circuit}: F-1 terms {terms}")
    print(f"{circuit}: nf_sim={simulated:.3f} dB nf_model={model.noise_figure_db():.3f} dB "
          f"difference={model.noise_figure_db() - simulated:+.3f} dB")
    return simulated, model.noise_figure_db()


def common_gate(deck, devices, rs):
    return Lna(devices["m2"], rs=rs, temperature=ROOM, load=element_value(deck, "rload"), load_noisy=False)


def common_gate_follower(deck, devices, rs):
    return Lna(devices["m2"], rs=rs, temperature=ROOM, m3=devices["m3"], rf=element_value(deck, "rf"))


def test_kit_search_path():
    # the decks name cornerMOSlv.lib alone, which the kit's .spiceinit finds in its models folder
    text = SPICEINIT.read_text()
    assert re.search(r"^setcs sourcepath = .*\$PDK_ROOT/\$PDK/libs\.tech/ngspice/models", text, re.MULTILINE)
    assert (MODELS / "cornerMOSlv.lib").is_file()


def test_common_gate_against_ngspice(tmp_path_factory):
    simulated, model = compare(tmp_path_factory, "common_gate", ("m2",), common_gate)
    assert model == pytest.approx(simulated, abs=NF_TOLERANCE_DB)


def test_common_gate_follower_against_ngspice(tmp_path_factory):
    simulated, model = compare(tmp_path_factory, "common_gate_follower", ("m2", "m3"), common_gate_follower)
    assert model == pytest.approx(simulated, abs=NF_TOLERANCE_DB)


@pytest.mark.parametrize("text, message", [
    ("", "printed m2_gm 0 times"),
    ("m2_gm = 2.3e-02\nm2_gm = 2.3e-02\n", "printed m2_gm 2 times"),
    ("m2_gm = nan(ind)\n", "cannot read m2_gm"),
    ("m2_gm = nan\n", "cannot read m2_gm"),
])
def test_printed_missing_or_garbled(text, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        read_printed(text, ("m2_gm",))


def test_deck_without_device(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* no device\n.end\n")
    with pytest.raises(ValueError, match="has no sg13_lv_nmos xm2"):
        instance_size(deck, "xm2")
    with pytest.raises(ValueError, match="has no element rf"):
        element_value(deck, "rf")


@pytest.mark.parametrize("load, suffix", [(300.0, ""), (500.0, "_500")])
def test_input_resistance_against_sp(tmp_path, load, suffix):
    """The model's input resistance against .sp of a common-gate stage at 100 MHz, where the reactances are small."""
    names = [f"m2_{figure}{suffix}" for figure in ("gm", "gmb", "gds")] + [f"rin{suffix}"]
    figures = run_ngspice(CASES / "common_gate_sp.sp", tmp_path, names)
    m2 = Device(figures[f"m2_gm{suffix}"], figures[f"m2_gmb{suffix}"], figures[f"m2_gds{suffix}"], 0.0)
    assert input_resistance(m2, load) == pytest.approx(figures[f"rin{suffix}"], rel=0.01)
    # 1/gm2 alone would read 42 ohm, off by a quarter at 300 ohm and more at 500 ohm
    assert abs(1 / m2.gm - figures[f"rin{suffix}"]) > 0.2 * figures[f"rin{suffix}"]
