import math

import numpy as np
import pytest

from gomrail import ModelError, model
from gomrail.fits import fit_drv_coupling, fit_leakage, fit_trigger


@pytest.mark.parametrize("exponent", [0.0, 3.0])
def test_leakage_fit(exponent):
    temps = np.array([0, 27, 55, 85])
    kelvin = temps + model.KELVIN
    currents = 0.04 * (kelvin / 300) ** exponent * np.exp(-0.48 / (model.BOLTZMANN_EV * kelvin))
    prefactor, power, activation, error = fit_leakage(temps, currents)
    assert prefactor == pytest.approx(0.04, rel=1e-6)
    assert power == pytest.approx(exponent, abs=1e-6)
    assert activation == pytest.approx(0.48, rel=1e-6)
    assert error < 1e-9


def test_leakage_fit_error():
    *_, error = fit_leakage([0, 27, 55, 85], [1e-9, 2e-9, 1e-9, 2e-9])
    assert error > 0.2


@pytest.mark.parametrize("temps, currents, cause", [
    ([0, 27, 85], [1e-9, 2e-9, 3e-9], "four or more temperatures"),
    ([0, 27, 55, 85], [1e-9, 0.0, 3e-9, 4e-9], "not positive"),
])
def test_leakage_fit_refuses(temps, currents, cause):
    with pytest.raises(ModelError) as caught:
        fit_leakage(temps, currents)
    assert cause in str(caught.value)


def test_trigger_fit():
    step = 10e-12
    times = np.arange(0, 5e-9, step)
    rail = np.minimum(times / 1e-9, 1.0) * 4.0
    current = 13e-12 * np.gradient(rail, times)
    drive = lambda rail, gate: 2e-3 * (rail - gate)
    gate = np.zeros_like(times)
    for j in range(1, len(times)):
        lifted = gate[j - 1] + 0.3 * (rail[j] - rail[j - 1])
        gate[j] = lifted + step * drive(rail[j], lifted) / 6e-12
    c_rail, coupling, c_gate, rms = fit_trigger(times, rail, current, gate, drive, step)
    assert c_rail == pytest.approx(13e-12, rel=0.02)
    assert coupling == pytest.approx(0.3, rel=1e-3)
    assert c_gate == pytest.approx(6e-12, rel=1e-3)


def test_trigger_fit_needs_the_rail_through_1v():
    times = np.arange(0, 5e-9, 10e-12)
    rail = np.full_like(times, 0.5)
    with pytest.raises(ModelError, match="never lifts the rail through 1 V"):
        fit_trigger(times, rail, rail, rail, lambda rail, gate: 0.0)


def test_drv_coupling_fit():
    ramp, tau, gain = 1e-6, 0.5e-6, 1.3e-7
    times = np.linspace(0, 4e-6, 4001)
    slope = 3.3 / ramp
    rail = np.minimum(times * slope, 3.3)
    end = gain * slope * (1 - math.exp(-ramp / tau))
    gate = np.where(times <= ramp, gain * slope * (1 - np.exp(-times / tau)), end * np.exp(-(times - ramp) / tau))
    assert fit_drv_coupling(times, rail, gate, ramp) == pytest.approx((gain, tau), rel=1e-3)


def test_drv_coupling_fit_needs_a_rise():
    times = np.linspace(0, 4e-6, 4001)
    with pytest.raises(ModelError, match="does not rise and decay"):
        fit_drv_coupling(times, times, np.zeros_like(times), 1e-6)
