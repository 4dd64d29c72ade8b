import math

import numpy as np
from scipy.optimize import least_squares

from gomrail import ModelError
from gomrail.model import BOLTZMANN_EV, KELVIN, REFERENCE_K
from gomrail.tlp import trapezoid


def fit_leakage(temps_c, currents):
    """A, n and Ea of I(T) = A (T / 300 K)^n exp(-Ea / kT), and the worst relative error of the fit.

    A plain Arrhenius law misses the cold operating points, because the share of junction
    and channel leakage moves with temperature. The power of T
    takes up that curvature, so A, n and Ea are fitted values and not device constants.
    """
    temps = np.asarray(temps_c, dtype=float) + KELVIN
    currents = np.asarray(currents, dtype=float)
    if len(temps) < 4 or len(currents) != len(temps):
        raise ModelError("the leakage fit needs a current at each of four or more temperatures")
    if np.any(currents <= 0):
        raise ModelError("a leakage current is not positive")
    matrix = np.column_stack([np.ones_like(temps), np.log(temps / REFERENCE_K), -1 / (BOLTZMANN_EV * temps)])
    solution, *_ = np.linalg.lstsq(matrix, np.log(currents), rcond=None)
    error = float(np.max(np.abs(np.exp(matrix @ solution) / currents - 1)))
    return float(np.exp(solution[0])), float(solution[1]), float(solution[2]), error


def fit_trigger(times, rail, current, gate, drive, step=10e-12):
    """Rail capacitance, rail-to-DRV coupling and DRV capacitance from one fast TLP pulse.

    C_r is the charge into the rail up to 1 V over 1 V, before the clamp conducts.
    k and C_g fit DRV against dG/dt = k dV/dt + I_drv(V, G)/C_g along the recorded rail.
    """
    crossing = int(np.argmax(rail >= 1.0))
    if rail[crossing] < 1.0 or crossing < 2:
        raise ModelError("the trigger pulse never lifts the rail through 1 V")
    c_rail = trapezoid(current[:crossing + 1], times[:crossing + 1]) / rail[crossing]

    grid = np.arange(times[0], times[-1], step)
    rail_grid = np.interp(grid, times, rail)
    gate_record = np.interp(grid, times, gate)

    def simulate(values):
        coupling, c_gate = values[0], values[1] * 1e-12
        model = np.empty_like(grid)
        model[0] = gate_record[0]
        for j in range(1, len(grid)):
            lifted = model[j - 1] + coupling * (rail_grid[j] - rail_grid[j - 1])
            model[j] = lifted + step * float(drive(rail_grid[j], lifted)) / c_gate
        return model - gate_record

    fit = least_squares(simulate, [0.2, 5.0], bounds=([0.0, 0.1], [1.0, 100.0]))
    if not fit.success:
        raise ModelError(f"the trigger fit failed: {fit.message}")
    return c_rail, float(fit.x[0]), float(fit.x[1] * 1e-12), float(np.sqrt(np.mean(fit.fun ** 2)))


def fit_drv_coupling(times, rail, gate, ramp):
    """Gain (V of DRV per V/s of rail slope) and time constant of DRV with P1 held off."""
    peak = float(np.interp(ramp, times, gate))
    after = (times > ramp) & (gate > 0.02 * peak)
    if peak <= 0 or after.sum() < 5:
        raise ModelError("DRV does not rise and decay in the coupling run")
    slope_fit = np.polyfit(times[after] - ramp, np.log(gate[after]), 1)
    tau = -1 / slope_fit[0]
    if not tau > 0:
        raise ModelError("DRV does not decay after the coupling ramp")
    slope = rail[-1] / ramp
    return peak / (slope * (1 - math.exp(-ramp / tau))), float(tau)
