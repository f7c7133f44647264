"""Noise temperature of a resistor's temp= and dtemp= in ngspice, the reason the noise bench sets its source by dtemp."""
import pytest

from tests.figures import ROOT
from tests.test_noise_model import run_ngspice

DECK = ROOT / "tests" / "cases" / "noise" / "resistor_temp.sp"
CELSIUS = {"cold": -40.0, "hot": 85.0}
NOMINAL = 27.0
KELVIN = 273.15


@pytest.fixture(scope="module")
def kelvin(tmp_path_factory):
    names = [f"{kind}_{corner}_k" for kind in ("temp", "dtemp", "plain") for corner in CELSIUS]
    return run_ngspice(DECK, tmp_path_factory.mktemp("resistor_temp"), names)


@pytest.mark.parametrize("corner", CELSIUS)
def test_temp_counts_from_nominal(kelvin, corner):
    # temp=16.85 is neither 290 K nor 16.85 above the circuit temperature
    assert kelvin[f"temp_{corner}_k"] == pytest.approx(16.85 + NOMINAL + KELVIN, rel=1e-4)


@pytest.mark.parametrize("corner", CELSIUS)
def test_dtemp_adds_to_circuit(kelvin, corner):
    assert kelvin[f"plain_{corner}_k"] == pytest.approx(CELSIUS[corner] + KELVIN, rel=1e-4)
    assert kelvin[f"dtemp_{corner}_k"] == pytest.approx(CELSIUS[corner] + 10 + KELVIN, rel=1e-4)
