"""The LNA's sp and noise benches against hand calculations on passive two-ports, and against each other on the LNA."""
import math

import pytest

from tests.figures import simulate

PASSIVE = "tests/cases/lna_passive.toml"
LNA = "signoff/lna.toml"
KELVIN = {"tt": 300.15, "ss_hot_low": 358.15, "ff_cold_high": 233.15}
T0 = 290.0
SP = ("s21_b1_db", "s11_b1_db", "nf_sp_b1_db", "s21_b2_db", "s11_b2_db", "nf_sp_b2_db", "mu_min")
NOISE = ("nf_b1_db", "nf_b2_db")
SCHEMATIC = ("--schematic", "--samples", "0")


def decibels(factor):
    return 10 * math.log10(factor)


def passive(variant, bench, names):
    return simulate(PASSIVE, bench, list(KELVIN), names, defines=[f"variant={variant}"])


# a resistor R between two ports of Rs: F = 1 + (R / Rs) T / T0, S21 = 2 Rs / (R + 2 Rs), S11 = R / (R + 2 Rs)
@pytest.mark.parametrize("bench, names", [("noise", NOISE), ("sp", SP)])
def test_series_resistor_by_hand(bench, names):
    figures = passive("series", bench, names)
    for corner, kelvin in KELVIN.items():
        hand = decibels(1 + kelvin / T0)
        for band in ("b1", "b2"):
            key = f"nf_{band}_db" if bench == "noise" else f"nf_sp_{band}_db"
            assert figures[corner][key] == pytest.approx(hand, abs=0.01), (corner, key)
    if bench == "sp":
        for corner in KELVIN:
            assert figures[corner]["s21_b1_db"] == pytest.approx(20 * math.log10(100 / 150), abs=0.01)
            assert figures[corner]["s11_b2_db"] == pytest.approx(20 * math.log10(50 / 150), abs=0.01)
            assert figures[corner]["mu_min"] == pytest.approx(1.0, abs=0.002)


def test_conversion_to_290_kelvin_matters():
    """At 85 C the analysis's own figure of the series resistor reads 3.01 dB; converted it reads 3.49 dB."""
    hot = passive("series", "sp", SP)["ss_hot_low"]["nf_sp_b1_db"]
    assert hot - decibels(2.0) == pytest.approx(decibels(1 + 358.15 / T0) - decibels(2.0), abs=0.01)
    assert hot - decibels(2.0) > 0.45


# a matched pad of loss L = 4 at temperature T: F = 1 + (L - 1) T / T0, S21 = 1/2, mu = 1 / |S21|^2 = 4
@pytest.mark.parametrize("bench, names", [("noise", NOISE), ("sp", SP)])
def test_matched_pad_by_hand(bench, names):
    figures = passive("pad", bench, names)
    for corner, kelvin in KELVIN.items():
        hand = decibels(1 + 3 * kelvin / T0)
        key = "nf_b2_db" if bench == "noise" else "nf_sp_b2_db"
        assert figures[corner][key] == pytest.approx(hand, abs=0.01), corner
        if bench == "sp":
            assert figures[corner]["s21_b2_db"] == pytest.approx(-6.0206, abs=0.01)
            assert figures[corner]["mu_min"] == pytest.approx(4.0, rel=0.005)


@pytest.mark.parametrize("corner", ["tt", "ss_hot_low"])
def test_noise_figure_against_sp(corner):
    """The noise bench's .noise figure against the .sp figure converted to 290 K, on the LNA's schematic."""
    noise = simulate(LNA, "noise", [corner], NOISE, options=SCHEMATIC, missed_rows=True)[corner]
    sp = simulate(LNA, "sp", [corner], SP, options=SCHEMATIC, missed_rows=True)[corner]
    for band in ("b1", "b2"):
        assert noise[f"nf_{band}_db"] == pytest.approx(sp[f"nf_sp_{band}_db"], abs=0.1), band
