"""The noise model at the analysis frequency against hand calculations of small circuits."""
import math

import pytest

from slatik.sizing.noise import BOLTZMANN, T0, Device, Line, Lna

OMEGA = 1e9
FREQUENCY = OMEGA / (2 * math.pi)


def ohms(noise, temperature=T0):
    """Noise voltage density as the resistance that makes it at temperature."""
    return noise / (4 * BOLTZMANN * temperature)


def terms(lna):
    return {name: ohms(value) for name, value in lna.terms().items()}


# an ideal common-gate M2, gm2 = 1/Rs: X's currents refer by Rs^2 = 2500, Y's by ((1 + gm2 Rs)/gm2)^2 = 10000
IDEAL_M2 = Device(gm=0.020, gmb=0.0, gds=0.0, gamma=0.0)


# input side

def test_capacitance_at_degenerated_source():
    # M1 with R1 = 100 ohm and 10 pF at its source, w R1 C = 1: Zd = 100 / (1 + j) = 50 - 50j
    # g1 = 11 mS, g1 Zd = 0.55 - 0.55j, loop 1.55 - 0.55j, |loop|^2 = 2.705
    m1 = Device(gm=0.010, gmb=0.001, gds=0.0, gamma=1.0, css=10e-12)
    lna = Lna(IDEAL_M2, temperature=T0, m1=m1, r1=100, load=400, load_noisy=False, frequency=FREQUENCY)
    found = terms(lna)
    # channel 0.010 / 2.705 = 3.6969e-3 S, times 2500 = 9.242 ohm (5.669 ohm without the capacitance)
    assert found["m1"] == pytest.approx(9.2421, rel=1e-4)
    # R1 |g1 Zd|^2 / |loop|^2 / R1 = 0.605 / 2.705 / 100 = 2.2366e-3 S, times 2500 = 5.591 ohm (6.859 ohm without)
    assert found["r1"] == pytest.approx(5.5915, rel=1e-4)


def test_dc_block_at_the_input():
    # Rs with 1/(w Cin) = 50 ohm: a current at X refers by |Rs + 1/(j w Cin)|^2 = 5000 ohm^2, twice Rs^2
    m1 = Device(gm=0.010, gmb=0.0, gds=0.0, gamma=1.0)
    blocked = Lna(IDEAL_M2, temperature=T0, m1=m1, load=400, load_noisy=False, frequency=FREQUENCY, cin=2e-11)
    direct = Lna(IDEAL_M2, temperature=T0, m1=m1, load=400, load_noisy=False, frequency=FREQUENCY)
    assert terms(blocked)["m1"] == pytest.approx(50.0)
    assert terms(direct)["m1"] == pytest.approx(25.0)


def test_gate_line_of_the_common_gate_device():
    # M2's gate charge couples to its source alone (cgg = cgs = csg = css = C, w C = 20 mS) and its line has 3 C,
    # so the gate follows the source by k = C / 4C = 0.25 and X sees (1 - k)(gm2 + j w C) = 0.015 + 0.015j S
    capacitance = 0.020 / OMEGA
    m2 = Device(gm=0.020, gmb=0.0, gds=0.0, gamma=1.0, cgg=capacitance, cgs=capacitance, csg=capacitance,
                css=capacitance)
    lna = Lna(m2, temperature=T0, load=400, frequency=FREQUENCY, g2=Line(None, 3 * capacitance))
    assert lna.input_impedance() == pytest.approx(1 / (0.015 + 0.015j))
    assert lna.input_impedance() == pytest.approx(33.333 - 33.333j, rel=1e-4)


def test_gate_line_noise():
    # M1 without degeneration, its gate on a 2 kohm line with w C = 0.5 mS: 4kT/R at the gate gives
    # |vg|^2 = 1 / |1/2000 + 0.0005j|^2 = 2e6 ohm^2, drain current gm1^2 2e6 = 200, referred by Rs^2:
    # (1/2000) 200 2500 = 250 ohm
    m1 = Device(gm=0.010, gmb=0.0, gds=0.0, gamma=1.0)
    lna = Lna(IDEAL_M2, temperature=T0, m1=m1, load=400, load_noisy=False, frequency=FREQUENCY,
              g1=Line(2000.0, 0.0005 / OMEGA))
    found = terms(lna)
    assert found["line_g1"] == pytest.approx(250.0)
    assert found["m1"] == pytest.approx(25.0)

    # a line of no resistor holds no noise of its own
    held = terms(Lna(IDEAL_M2, temperature=T0, m1=m1, load=400, load_noisy=False, frequency=FREQUENCY,
                     g1=Line(None, 0.0005 / OMEGA)))
    assert "line_g1" not in held


def test_input_impedance_with_capacitance_at_x():
    # G = gm2 + gmb2 = 20 mS with gds2 = 0, and w cx = 20 mS: Zin = 1/(0.02 + 0.02j) = 25 - 25j ohm
    m2 = Device(gm=0.018, gmb=0.002, gds=0.0, gamma=1.0)
    lna = Lna(m2, load=400, frequency=FREQUENCY, cx=0.020 / OMEGA)
    assert lna.input_impedance() == pytest.approx(25 - 25j)
    assert lna.input_resistance() == pytest.approx(25.0)
    # |(25 - 25j - 50) / (25 - 25j + 50)| = |-25 - 25j| / |75 - 25j| = 35.355 / 79.057 = 0.44721, -6.99 dB
    assert lna.s11_db() == pytest.approx(20 * math.log10(0.44721), abs=1e-3)


# Y side

def test_follower_with_capacitance_at_its_source():
    # M3 through Rf = 200 ohm, ys = g3 + j w css3 = 0.005 + 0.005j, Rf ys = 1 + j, loop 2 + j, |loop|^2 = 5
    m3 = Device(gm=0.004, gmb=0.0005, gds=0.0005, gamma=0.9, css=5e-12)
    lna = Lna(IDEAL_M2, temperature=T0, m3=m3, rf=200, frequency=FREQUENCY)
    # load at Y: ys / loop = (0.005 + 0.005j)(2 - j) / 5 = 0.003 + 0.001j
    assert lna.load_admittance() == pytest.approx(0.003 + 0.001j)
    found = terms(lna)
    # M3: 0.9 x 0.004 / 5 = 7.2e-4 S, times 10000 = 7.2 ohm (9 ohm without the capacitance)
    assert found["m3"] == pytest.approx(7.2)
    # Rf as a series voltage: Rf |ys / loop|^2 = 200 x 5e-5 / 5 = 2e-3 S, times 10000 = 20 ohm (12.5 ohm without)
    assert found["rf"] == pytest.approx(20.0)


def test_capacitance_at_y_refers_the_z_sources():
    # ZY = 400 ohm in parallel with w cy = 1/400: |ZY| = 282.84 ohm, vy = 0.02 x 0.5 x ZY per volt of source
    # current into Z gm4 |vy| = 0.028284 A, so M4 refers by 1/0.028284^2: 0.010 / 8e-4 = 12.5 ohm, twice the
    # 6.25 ohm with Y real, while the load's current at Y still refers by 10000 (25 ohm)
    m4 = Device(gm=0.010, gmb=0.0, gds=0.0, gamma=1.0)
    with_capacitance = terms(Lna(IDEAL_M2, temperature=T0, load=400, m4=m4, frequency=FREQUENCY, cy=1 / 400 / OMEGA))
    real = terms(Lna(IDEAL_M2, temperature=T0, load=400, m4=m4, frequency=FREQUENCY))
    assert with_capacitance["m4"] == pytest.approx(12.5)
    assert real["m4"] == pytest.approx(6.25)
    assert with_capacitance["load"] == pytest.approx(25.0)
    assert real["load"] == pytest.approx(25.0)


def solve2(a, b, c, d, first, second):
    """[[a, b], [c, d]] (u, v) = (first, second), by Cramer's rule."""
    determinant = a * d - b * c
    return (first * d - b * second) / determinant, (a * second - c * first) / determinant


def test_coupled_gate_and_its_bias_resistor():
    # M4's gate from Y through c4 = 1 pF, cgg4 = 0.25 pF, bias 40 kohm, w = 1.25e10; Y holds 400 ohm
    omega = 1.25e10
    m4 = Device(gm=0.010, gmb=0.0, gds=0.0, gamma=1.0, cgg=0.25e-12)
    lna = Lna(IDEAL_M2, temperature=T0, load=400, load_noisy=False, m4=m4, frequency=omega / (2 * math.pi),
              c4=1e-12, r4=40e3)
    coupling, gate = 1j * omega * 1e-12, 1j * omega * 0.25e-12 + 1 / 40e3
    # node equations in (vy, vg): Y (1/400 + coupling) vy - coupling vg, G4 -coupling vy + (coupling + gate) vg
    a, b, c, d = 1 / 400 + coupling, -coupling, -coupling, coupling + gate
    # signal: M2 delivers gm2 vx = 0.02 x 0.5 = 0.01 A into Y per volt of source
    _, vg_signal = solve2(a, b, c, d, 0.01, 0.0)
    _, vg_noise = solve2(a, b, c, d, 0.0, 1.0)
    signal = abs(m4.gm * vg_signal)
    found = terms(lna)
    assert found["m4"] == pytest.approx(0.010 / signal ** 2, rel=1e-9)
    assert found["r4"] == pytest.approx(1 / 40e3 * abs(m4.gm * vg_noise) ** 2 / signal ** 2, rel=1e-9)
    # worked: vg/vy = 0.8 + 0.00128j, |vy| = 0.01/|0.002516 + 0.0025j| = 2.8194 V, signal 0.022555 A
    assert signal == pytest.approx(0.022555, rel=1e-4)
    assert found["m4"] == pytest.approx(19.657, rel=1e-4)


# Z side

@pytest.mark.parametrize("lower, upper", [("m4", "m5"), ("m10", "m11")])
def test_cascode_at_z(lower, upper):
    # the lower device's drain node: gds 1 mS and w (cdd + css of the cascode) = 2 mS, so Yd = 0.001 + 0.002j
    # the cascode's g5 = 12 mS: its own noise reaches Z by Yd / (Yd + g5), |.|^2 = 5e-6 / 1.73e-4 = 0.028902,
    # and the lower device's current by g5 / (Yd + g5), |.|^2 = 1.44e-4 / 1.73e-4 = 0.83237
    omega = 1e10
    below = Device(gm=0.010, gmb=0.0, gds=0.001, gamma=1.0, cdd=0.1e-12)
    cascode = Device(gm=0.010, gmb=0.001, gds=0.001, gamma=1.0, css=0.1e-12)
    m4 = below if lower == "m4" else Device(gm=0.010, gmb=0.0, gds=0.0, gamma=0.0)
    parts = {"m4": m4, lower: below, upper: cascode}
    if lower == "m10":
        # the M4 path stays, a noiseless device coupled from Y, so that the signal still reaches Z
        parts["m5"] = None
    lna = Lna(IDEAL_M2, temperature=T0, load=400, load_noisy=False, frequency=omega / (2 * math.pi), **parts)
    found = terms(lna)
    if lower == "m4":
        # signal current into Z: gm4 x 4 V x 0.012/(0.013 + 0.002j), |.|^2 = 1.6e-3 x 0.83237 = 1.33179e-3
        assert found["m5"] == pytest.approx(0.010 * 0.028902 / 1.33179e-3, rel=1e-4)
        assert found["m4"] == pytest.approx(6.25, rel=1e-9)
    else:
        # X is at 0.5 V and M4 adds its 0.04 A at Z in phase with M10's share of gm10 x 0.5 = 0.005 A
        share = 0.012 / (0.013 + 0.002j)
        signal = 0.04 + 0.005 * share
        assert found["m11"] == pytest.approx(0.010 * 0.028902 / abs(signal) ** 2, rel=1e-4)
        assert found["m10"] == pytest.approx(0.010 * 0.83237 / abs(signal) ** 2, rel=1e-4)


def test_load_at_z_with_its_header():
    # Z held by M6 (g6 = 13 mS) over a header of 100 mS and 4kT x 0.1 S of noise; M4's 0.04 A drives Z
    # M6's noise reaches Z by 0.1 / 0.113, |.|^2 = 0.78315; the header's by 0.013 / 0.113, |.|^2 = 0.013235
    m4 = Device(gm=0.010, gmb=0.0, gds=0.001, gamma=1.0)
    m6 = Device(gm=0.010, gmb=0.002, gds=0.001, gamma=1.0)
    header = Device(gm=0.001, gmb=0.0, gds=0.1, gamma=100.0)
    lna = Lna(IDEAL_M2, temperature=T0, load=400, load_noisy=False, m4=m4, m6=m6, header=header, sense=20e3)
    found = terms(lna)
    assert found["m6"] == pytest.approx(0.010 * 0.78315 / 1.6e-3, rel=1e-4)
    assert found["header"] == pytest.approx(0.1 * 0.013235 / 1.6e-3, rel=1e-3)
    # the sense resistor at Z: (1/20000) / 1.6e-3 = 0.03125 ohm
    assert found["sense"] == pytest.approx(0.03125)
    assert found["m4"] == pytest.approx(6.25)


def test_follower_at_the_output():
    # Z of gds4 + gds6 = 2 mS (500 ohm): vz = 0.04 x 500 = 20 V per volt of source. M7 (gm7 = 20 mS) and
    # M8 at O: a current at O refers to Z's voltage by 1/gm7, so M7 refers by (1/(0.02 x 20))^2 = 6.25 ohm^2
    m4 = Device(gm=0.010, gmb=0.0, gds=0.001, gamma=1.0)
    m6 = Device(gm=0.010, gmb=0.0, gds=0.001, gamma=0.0)
    m7 = Device(gm=0.020, gmb=0.002, gds=0.001, gamma=1.0)
    m8 = Device(gm=0.010, gmb=0.0, gds=0.0005, gamma=1.0)
    lna = Lna(IDEAL_M2, temperature=T0, load=400, load_noisy=False, m4=m4, m6=m6, m7=m7, m8=m8)
    found = terms(lna)
    assert found["m7"] == pytest.approx(0.020 * 6.25)
    assert found["m8"] == pytest.approx(0.010 * 6.25)
    # S21 = 2 vo: vo = 20 x 0.02 / (0.023 + 0.0005 + 0.02) = 9.1954 V
    assert lna.s21_db() == pytest.approx(20 * math.log10(2 * 9.1954), abs=1e-3)


def test_loop_through_m3_gate():
    # M3 a plain follower (Rf = 0, g3 = 5 mS) driven from Z through a large c3; M4 from Y; Z holds 2 mS
    # Y: (g3) vy - gm3 vz = 0.01, Z: gm4 vy + 0.002 vz = 0 (currents leaving), so
    # vy = 0.01 / (g3 + gm3 gm4 / 0.002) = 0.01 / (0.005 + 0.02) = 0.4 V and vz = -0.01 x 0.4 / 0.002 = -2 V
    m3 = Device(gm=0.004, gmb=0.0005, gds=0.0005, gamma=1.0)
    m4 = Device(gm=0.010, gmb=0.0, gds=0.001, gamma=1.0)
    m6 = Device(gm=0.010, gmb=0.0, gds=0.001, gamma=0.0)
    m7 = Device(gm=0.020, gmb=0.002, gds=0.001, gamma=1.0)
    closed = Lna(IDEAL_M2, temperature=T0, m3=m3, m4=m4, m6=m6, m7=m7, frequency=FREQUENCY, c3=1.0)
    # M7 refers by (Z's admittance to a current at O... ) = (1 / (gm7 |vz|))^2 = (1/0.04)^2 = 625 ohm^2
    assert terms(closed)["m7"] == pytest.approx(0.020 * 625, rel=1e-6)
    # M3's noise at Y meets the same loop as the signal, so its referral stays 10000 / |1|^2 at Y: 0.004 x 10000
    assert terms(closed)["m3"] == pytest.approx(0.004 * 10000, rel=1e-6)


def test_bias_resistor_of_m3_gate():
    # as above with c3 = 1 pF and r3 = 10 kohm at w = 1e9: G3 is a node of its own and c3 loads Z
    # currents leaving, with s = j w c3 and b = 1/r3:
    # Y: 0.005 vy - 0.004 vg = Iy, Z: 0.01 vy + (0.002 + s) vz - s vg = 0, G3: -s vz + (s + b) vg = Ig
    m3 = Device(gm=0.004, gmb=0.0005, gds=0.0005, gamma=1.0)
    m4 = Device(gm=0.010, gmb=0.0, gds=0.001, gamma=1.0)
    m6 = Device(gm=0.010, gmb=0.0, gds=0.001, gamma=0.0)
    lna = Lna(IDEAL_M2, temperature=T0, m3=m3, m4=m4, m6=m6, frequency=FREQUENCY, c3=1e-12, r3=10e3)
    s, b = 1j * OMEGA * 1e-12, 1e-4

    # signal, Iy = 0.01: G3 gives vz = (s + b) vg / s, Z then vy = -q vg, Y vg = -0.01 / (0.005 q + 0.004)
    q = ((0.002 + s) * (s + b) / s - s) / 0.01
    vg = -0.01 / (0.005 * q + 0.004)
    vz_signal = (s + b) / s * vg

    # 1 A into G3: Y gives vy = 0.8 vg, Z vz = (s - 0.008) vg / (0.002 + s), G3 then fixes vg
    vg = 1 / ((s + b) - s * (s - 0.008) / (0.002 + s))
    vz_noise = (s - 0.008) * vg / (0.002 + s)
    assert ohms(lna.terms()["r3"]) == pytest.approx(b * abs(vz_noise / vz_signal) ** 2, rel=1e-9)


# temperature and branches

def test_load_noise_at_85_c():
    # a noiseless M2 at gm2 = 1/Rs and a 500 ohm load at 358.15 K: F = 1 + 4 (50/500)(358.15/290) = 1.49400
    lna = Lna(IDEAL_M2, rs=50, temperature=358.15, load=500)
    assert lna.noise_factor() == pytest.approx(1 + 0.4 * 358.15 / 290)
    assert lna.noise_factor() == pytest.approx(1.49400, abs=1e-5)


def test_branches_of_the_load_at_y():
    # M3 through Rf: g3 / (1 + g3 Rf) = 0.005 / 2 = 2.5 mS; M12 over R12: gds12 / (1 + g12 R12) = 0.001 / 2.5 = 0.4 mS
    m3 = Device(gm=0.004, gmb=0.0005, gds=0.0005, gamma=0.9)
    m12 = Device(gm=0.008, gmb=0.001, gds=0.001, gamma=1.2)
    assert Lna(IDEAL_M2, m3=m3, rf=200).load_conductance() == pytest.approx(0.0025)
    assert Lna(IDEAL_M2, m12=m12, r12=150).load_conductance() == pytest.approx(0.0004)
    both = Lna(IDEAL_M2, m3=m3, rf=200, m12=m12, r12=150, load=2000)
    assert both.load_conductance() == pytest.approx(0.0025 + 0.0004 + 0.0005)
    assert both.zy == pytest.approx(1 / 0.0034)


def test_m1_shunt_in_the_input_resistance():
    # M2 with rds2 = 500 ohm and ZY = 400 ohm gives 13/900 S; M1's shunt gds1 / (1 + g1 R1) = 0.001 / 2.2;
    # Rin = 1 / (0.0144444 + 0.00045455) = 67.118 ohm (69.231 without M1, 65.13 with the shunt doubled)
    m2 = Device(gm=0.020, gmb=0.004, gds=0.002, gamma=1.0)
    m1 = Device(gm=0.010, gmb=0.001, gds=0.001, gamma=1.0)
    lna = Lna(m2, load=400, m1=m1, r1=100)
    assert lna.input_resistance() == pytest.approx(1 / (13 / 900 + 0.001 / 2.2))
    assert lna.input_resistance() == pytest.approx(67.118, rel=1e-4)
    assert Lna(m2, load=400).input_resistance() == pytest.approx(900 / 13)


@pytest.mark.parametrize("change, message", [
    ({"c4": 1e-12}, "c4 blocks DC"),
    ({"cin": 1e-12}, "cin blocks DC"),
    ({"g1": Line(2000.0, 1e-12)}, "g1 is given without m1"),
    ({"m5": Device(0.01, 0.0, 0.0, 1.0), "m4": None}, "m5 is given without m4"),
    ({"m7": Device(0.01, 0.0, 0.0, 1.0)}, "m7 is given without m6"),
    ({"header": Device(0.01, 0.0, 0.0, 1.0)}, "header is given without m6"),
    ({"g2": "line"}, "g2 must be a Line"),
    ({"frequency": -1.0}, "frequency"),
    ({"cx": -1e-15}, "cx"),
])
def test_band_model_garbled(change, message):
    arguments = dict(m2=IDEAL_M2, load=400.0, m4=Device(0.01, 0.0, 0.0, 1.0))
    arguments.update(change)
    with pytest.raises(ValueError, match=message):
        Lna(**arguments)


@pytest.mark.parametrize("change", [{"cgg": -1e-15}, {"cdd": float("nan")}, {"cgs": None}, {"css": "1f"}])
def test_device_capacitance_garbled(change):
    with pytest.raises(ValueError):
        Device(**dict(dict(gm=0.02, gmb=0.0, gds=0.0, gamma=1.0), **change))


def test_line_garbled():
    with pytest.raises(ValueError):
        Line(0.0, 1e-12)
    with pytest.raises(ValueError):
        Line(2000.0, -1e-12)
