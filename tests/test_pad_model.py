import math
from types import SimpleNamespace

import numpy as np
import pytest

from gomrail import ModelError, blocks, pad_model
from gomrail.pad_model import error_pct, pad_discharge, path_voltage, rail_curve, rising_curve

RAIL = (np.array([0.0, 2.0]), np.array([0.0, 8.0]))  # 4 Ohm
DIODE = (np.array([0.0, 1.5]), np.array([0.5, 1.25]))  # 0.5 V and 0.5 Ohm


def overdamped_peak(kv, load_ohm):
    """Peak current of the tester's series RLC into a resistor, from its two real roots."""
    network = blocks.tester()
    resistance = network.r_hbm + load_ohm
    alpha = resistance / (2 * network.l_hbm)
    root = math.sqrt(alpha ** 2 - 1 / (network.l_hbm * network.c_hbm))
    fast, slow = -alpha - root, -alpha + root
    times = np.linspace(0, 200e-9, 200001)
    current = kv * network.volts_per_kv / (network.l_hbm * (slow - fast)) * (np.exp(slow * times) - np.exp(fast * times))
    return float(current.max())


# PATH CURVES

def test_path_voltage_adds_rail_diode_and_series():
    assert path_voltage(1.0, RAIL, DIODE, 0.5) == pytest.approx(4.0 + 1.0 + 0.5)
    assert path_voltage(0.5, RAIL, DIODE, 0.0) == pytest.approx(2.0 + 0.75)


def test_path_voltage_refuses_currents_past_the_curves():
    with pytest.raises(ModelError, match="past the 1.5 A"):
        path_voltage(1.6, RAIL, DIODE, 0.5)
    with pytest.raises(ModelError):
        path_voltage(-0.1, RAIL, DIODE, 0.5)


def test_rising_curve_accepts_a_full_sweep():
    currents, volts = rising_curve([0, 0.5, 1.5], [0.2, 0.8, 1.0], 1.5, "sweep")
    assert currents[-1] == 1.5 and volts[0] == pytest.approx(0.2)


@pytest.mark.parametrize("currents, volts, message", [
    ([0, 0.5, 1.0], [0.2, 0.8, 1.0], "not 0 to 1.5 A"),
    ([0, 1.0, 0.5, 1.5], [0.2, 0.8, 0.9, 1.0], "does not rise"),
    ([0, 0.5, 1.5], [0.2, math.nan, 1.0], "not finite"),
    ([], [], "two or more points"),
    ([0, 1.5], [0.2], "two or more points"),
])
def test_rising_curve_refuses_bad_sweeps(currents, volts, message):
    with pytest.raises(ModelError, match=message):
        rising_curve(currents, volts, 1.5, "sweep")


def pulses(currents, rails):
    return [SimpleNamespace(current=current, rail=rail, gate=1.0, pad=rail + 0.5 * current)
            for current, rail in zip(currents, rails)]


def test_rail_curve_takes_the_pad_behind_the_bus():
    currents, volts = rail_curve(pulses([0.5, 1.0, 2.0], [3.0, 3.5, 4.0]))
    assert currents.tolist() == [0.0, 0.5, 1.0, 2.0]
    assert volts.tolist() == pytest.approx([0.0, 3.25, 4.0, 5.0])


def test_rail_curve_without_the_peak_current():
    with pytest.raises(ModelError, match="leave out 1.3 A"):
        rail_curve(pulses([0.5, 1.0], [3.0, 3.5]))


# DISCHARGE

@pytest.mark.parametrize("load_ohm", [0.0, 100.0])
def test_pad_discharge_matches_the_series_rlc(load_ohm):
    _, current, pad = pad_discharge(2.0, lambda i: load_ohm * np.asarray(i))
    expected = overdamped_peak(2.0, load_ohm)
    assert current.max() == pytest.approx(expected, rel=2e-3)
    assert pad.max() == pytest.approx(load_ohm * expected, rel=2e-3)


def test_pad_discharge_of_a_path():
    _, current, pad = pad_discharge(2.0, lambda i: path_voltage(i, RAIL, DIODE, 0.5))
    assert 1.2 < current.max() < 1.5
    assert pad.max() == pytest.approx(path_voltage(current.max(), RAIL, DIODE, 0.5), rel=1e-6)


def test_pad_discharge_past_the_curves_fails():
    with pytest.raises(ModelError, match="past the"):
        pad_discharge(4.0, lambda i: path_voltage(i, RAIL, DIODE, 0.5))


# AGREEMENT

def test_error_pct_in_both_orders():
    assert error_pct(5.5, 5.0) == pytest.approx(10.0)
    assert error_pct(5.0, 5.5) == pytest.approx(100 / 11)


@pytest.mark.parametrize("model, transistor", [(5.0, 0.0), (math.nan, 5.0), (5.0, -1.0)])
def test_error_pct_refuses_bad_peaks(model, transistor):
    with pytest.raises(ModelError):
        error_pct(model, transistor)


# DECKS

def test_pad_bench_deck_runs_ps_on_the_corner():
    text = pad_model.pad_bench_deck("header.spice", "cells.spice", "pad_ps.dat")
    assert ".include header.spice\n.include cells.spice" in text
    assert "write pad_tran.raw" not in text
    assert "wrdata pad_ps.dat across current_magnitude\n.endc" in text
    assert ".param path=1 est=1 pads=1 kv=2\n.tran" in text
    assert text.splitlines()[0].startswith("* pad:")


def test_pad_bench_deck_without_the_cell(monkeypatch, cases):
    monkeypatch.setattr(pad_model, "PAD_DECK", cases / "pad_no_cell.sp")
    with pytest.raises(blocks.SimulationError, match="exactly once"):
        pad_model.pad_bench_deck("header.spice", "cells.spice", "pad_ps.dat")


def test_diode_decks_short_the_other_diode():
    up = pad_model.diode_deck("h", "n", "dup")
    down = pad_model.diode_deck("h", "n", "ddn")
    assert "xpad pad 0 pad gomrail_pad" in up and "let drop = v(pad)" in up
    assert "xpad pad pad 0 gomrail_pad" in down and "let drop = -v(pad)" in down
