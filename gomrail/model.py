import argparse
import csv
import json
import math
import pathlib
import sys
import time as clock
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import least_squares

from gomrail import MeasureError
from gomrail import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMETER_DIR = ROOT / "build" / "model"

# HBM NETWORK
C_HBM = 100e-12
L_HBM = 7.5e-6
R_HBM = 1.5e3
R_BUS = 0.5
VOLTS_PER_KV = 1070.0  # the hbm bench's charge, 7% over the named level
HBM_END = 200e-9

# TLP
R_LINE = 50.0
WINDOW = (0.7, 0.9)  # of the pulse width at half height
REST_LIMIT = 0.1  # V on the rail or DRV before a pulse

# RAMP AND STANDBY LIMITS
RAMP_CURRENT_LIMIT = 1e-3
STRESS_LIMIT = 1.98
BOLTZMANN_EV = 8.617333e-5
KELVIN = 273.15
REFERENCE_K = 300.0

CURRENT_FLOOR = 1e-18  # A, under the log interpolation of the clamp table


class ModelError(MeasureError):
    pass


class RangeError(ModelError):
    """The rail leaves the voltage range of the clamp table."""


# TLP RECORD

@dataclass
class Pulse:
    level: float  # A into a short
    start: float  # s, first sample of the pulse
    window: tuple  # s
    pad: float  # V, quasi-static
    rail: float  # V at VDDH, after the bus
    current: float  # A
    gate: float  # V on DRV
    overshoot: float  # V above the quasi-static pad voltage
    ringing: float  # V peak to peak after a straight line is taken out
    rest: float  # V, the larger of pad and DRV just before the pulse


def trapezoid(values, times):
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def window_samples(times, values, start, stop, points=201):
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, times, values)


def tlp_pulses(times, source, pad, current, gate, expected):
    """Every pulse of a stepped TLP record, cut at the line's half height."""
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise ModelError("the TLP record's time does not increase")
    on = source > 1e-6 * max(float(source.max()), 1e-30)
    if on[0]:
        raise ModelError("the TLP record starts inside a pulse")
    if on[-1]:
        raise ModelError(f"the last pulse is cut by the end of the record at {times[-1] * 1e6:.4g} us")
    edges = np.flatnonzero(np.diff(on.astype(int))) + 1
    starts, stops = edges[0::2], edges[1::2]
    if len(starts) != expected:
        raise ModelError(f"the TLP record holds {len(starts)} pulses, expected {expected}")

    pulses = []
    for first, last in zip(starts, stops):
        span = slice(first - 1, last + 1)
        t, line = times[span], source[span]
        top = float(line.max())
        half = top / 2
        above = np.flatnonzero(line >= half)
        rise, fall = above[0], above[-1]
        if rise == 0 or fall == len(t) - 1:
            raise ModelError(f"pulse at {times[first] * 1e6:.4g} us has no clean half-height edges")
        t_on = t[rise - 1] + (half - line[rise - 1]) * (t[rise] - t[rise - 1]) / (line[rise] - line[rise - 1])
        t_off = t[fall] + (line[fall] - half) * (t[fall + 1] - t[fall]) / (line[fall] - line[fall + 1])
        width = t_off - t_on
        window = (t_on + WINDOW[0] * width, t_on + WINDOW[1] * width)
        inside = (times >= window[0]) & (times <= window[1])
        if inside.sum() < 5:
            raise ModelError(f"pulse at {times[first] * 1e6:.4g} us has {inside.sum()} samples in its window")

        grid, pad_window = window_samples(times, pad, *window)
        _, current_window = window_samples(times, current, *window)
        _, gate_window = window_samples(times, gate, *window)
        pad_qs = trapezoid(pad_window, grid) / (grid[-1] - grid[0])
        current_qs = trapezoid(current_window, grid) / (grid[-1] - grid[0])
        gate_qs = trapezoid(gate_window, grid) / (grid[-1] - grid[0])
        line_fit = np.polyfit(times[inside] - window[0], pad[inside], 1)
        residual = pad[inside] - np.polyval(line_fit, times[inside] - window[0])
        during = (times >= times[first]) & (times <= t_off)
        before = first - 1
        pulses.append(Pulse(
            level=top / R_LINE, start=float(times[first]), window=window,
            pad=pad_qs, rail=pad_qs - R_BUS * current_qs, current=current_qs, gate=gate_qs,
            overshoot=float(pad[during].max()) - pad_qs,
            ringing=float(residual.max() - residual.min()),
            rest=max(abs(float(pad[before])), abs(float(gate[before]))),
        ))
    return pulses


def tlp_summary(pulses, end_rest):
    currents = np.array([pulse.current for pulse in pulses])
    pads = np.array([pulse.pad for pulse in pulses])
    if np.any(np.diff(currents) <= 0):
        raise ModelError("the quasi-static current does not rise from level to level")
    if not currents[0] <= 1.3 <= currents[-1]:
        raise ModelError(f"1.3 A lies outside the measured currents {currents[0]:.3g} to {currents[-1]:.3g} A")
    rest = max([pulse.rest for pulse in pulses] + [end_rest])
    if rest > REST_LIMIT:
        raise ModelError(f"the rail or DRV sits at {rest:.3g} V before a pulse, so the gaps are too short")
    return {
        "v_1p3a_v": float(np.interp(1.3, currents, pads)),
        "ring_max_mv": 1e3 * max(pulse.ringing for pulse in pulses),
        "overshoot_max_v": max(pulse.overshoot for pulse in pulses),
        "rest_max_v": rest,
    }


def read_tlp(path):
    """Time, line, pad, current and DRV of the tlp bench's wrdata file."""
    time_axis, (source, pad, current, gate) = blocks.read_wrdata(path, 4)
    return time_axis, source, pad, current, gate


def analyse_tlp(path, expected):
    times, source, pad, current, gate = read_tlp(path)
    pulses = tlp_pulses(times, source, pad, current, gate, expected)
    end_rest = max(abs(float(pad[-1])), abs(float(gate[-1])))
    return pulses, tlp_summary(pulses, end_rest)


def tlp_main(args):
    try:
        pulses, summary = analyse_tlp(args.file, args.pulses)
    except MeasureError as error:
        print(f"gomrail.model tlp: {error}", file=sys.stderr)
        return 1
    for number, pulse in enumerate(pulses, 1):
        print(f"level_{number}_a = {pulse.level:.4f}")
        print(f"v_{number}_v = {pulse.pad:.5f}")
        print(f"i_{number}_a = {pulse.current:.5f}")
        print(f"overshoot_{number}_v = {pulse.overshoot:.5f}")
        print(f"ring_{number}_mv = {pulse.ringing * 1e3:.4f}")
    for name, value in summary.items():
        print(f"{name} = {value:.5f}")
    return 0


# PARAMETERS

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _array(value, where, shape=None, positive=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where} is not an array of numbers") from None
    if array.ndim == 0 or array.size == 0:
        raise ModelError(f"{where} is empty or not an array")
    if shape is not None and array.shape != shape:
        raise ModelError(f"{where} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise ModelError(f"{where} holds a value that is not positive")
    return array


def _axis(value, where):
    axis = _array(value, where)
    if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise ModelError(f"{where} is not a rising axis of two or more points")
    return axis


class Parameters:
    """One corner's fitted parameters, checked as they are read."""

    def __init__(self, data, source="parameters"):
        if not isinstance(data, dict):
            raise ModelError(f"{source} does not hold a JSON object")
        self.source = source
        self.data = data
        get = self._get
        self.corner = get("corner")
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"{source}: corner is {self.corner!r}, not a name")
        self.vdd = _number(get("vdd_v"), f"{source}: vdd_v")
        self.temp = _number(get("temp_c"), f"{source}: temp_c")

        # clamp and driver tables
        self.volts = _axis(get("table_v"), f"{source}: table_v")
        shape = (len(self.volts), len(self.volts))
        self.clamp_table = _array(get("clamp_a"), f"{source}: clamp_a", shape)
        self.drive_table = _array(get("drive_a"), f"{source}: drive_a", shape)
        tlp = get("tlp")
        self.tlp_rail = _axis(self._get("rail_v", tlp, "tlp"), f"{source}: tlp.rail_v")
        count = (len(self.tlp_rail),)
        self.tlp_gate = _array(self._get("gate_v", tlp, "tlp"), f"{source}: tlp.gate_v", count)
        self.tlp_current = _array(self._get("current_a", tlp, "tlp"), f"{source}: tlp.current_a", count, positive=True)
        self.c_rail = _number(get("c_rail_f"), f"{source}: c_rail_f")
        self.coupling = _number(get("coupling"), f"{source}: coupling")
        self.c_gate = _number(get("c_gate_f"), f"{source}: c_gate_f")
        if self.c_rail <= 0 or self.c_gate <= 0:
            raise ModelError(f"{source}: c_rail_f and c_gate_f must be positive")

        # leakage
        leak = get("leak")
        self.leak_prefactor = _number(self._get("prefactor_a", leak, "leak"), f"{source}: leak.prefactor_a")
        self.leak_exponent = _number(self._get("exponent", leak, "leak"), f"{source}: leak.exponent")
        self.leak_activation = _number(self._get("activation_ev", leak, "leak"), f"{source}: leak.activation_ev")

        # ramp
        self.rc = _number(get("detector_rc_s"), f"{source}: detector_rc_s")
        transfer = get("transfer")
        self.transfer_vdd = _axis(self._get("vdd_v", transfer, "transfer"), f"{source}: transfer.vdd_v")
        self.transfer_lag = _axis(self._get("lag_v", transfer, "transfer"), f"{source}: transfer.lag_v")
        self.transfer_table = _array(self._get("drv_v", transfer, "transfer"), f"{source}: transfer.drv_v",
                                     (len(self.transfer_vdd), len(self.transfer_lag)))
        ramp_coupling = get("drv_coupling")
        self.drv_gain = _number(self._get("gain_s", ramp_coupling, "drv_coupling"), f"{source}: drv_coupling.gain_s")
        self.drv_tau = _number(self._get("tau_s", ramp_coupling, "drv_coupling"), f"{source}: drv_coupling.tau_s")
        stress = get("stress")
        self.stress_ramps = _array(self._get("ramp_s", stress, "stress"), f"{source}: stress.ramp_s", (2,), positive=True)
        self.stress_volts = _array(self._get("device_v", stress, "stress"), f"{source}: stress.device_v", (2,))
        if self.rc <= 0 or self.drv_tau <= 0 or self.stress_ramps[0] == self.stress_ramps[1]:
            raise ModelError(f"{source}: detector_rc_s, drv_coupling.tau_s or stress.ramp_s is out of range")

        # transistor figures, kV to peak rail voltage
        self.transistor_peaks = {}
        for level, peak in get("transistor_peak_v").items():
            self.transistor_peaks[_number(float(level), f"{source}: transistor_peak_v key")] = _number(
                peak, f"{source}: transistor_peak_v[{level}]")

        self._clamp_log = RegularGridInterpolator(
            (self.volts, self.volts), np.log(np.maximum(self.clamp_table, CURRENT_FLOOR)))
        self._drive = RegularGridInterpolator((self.volts, self.volts), self.drive_table)
        self._transfer = RegularGridInterpolator((self.transfer_vdd, self.transfer_lag), self.transfer_table)
        self.scale = self.tlp_current / self.dc_current(self.tlp_rail, self.tlp_gate)

    def _get(self, key, within=None, name=None):
        holder = self.data if within is None else within
        if not isinstance(holder, dict):
            raise ModelError(f"{self.source}: {name} is not an object")
        if key not in holder:
            where = f"{name}.{key}" if name else key
            raise ModelError(f"{self.source} has no {where}")
        return holder[key]

    # CLAMP AND DRIVER

    def dc_current(self, rail, gate):
        """I_dc(V, G), the clamp cell's DC current with MU's gate on V/2, interpolated on its log."""
        rail = np.clip(rail, self.volts[0], self.volts[-1])
        gate = np.clip(gate, self.volts[0], self.volts[-1])
        return np.exp(_lookup(self._clamp_log, rail, gate))

    def clamp_current(self, rail, gate):
        """I_cl(V, G) = c(V) I_dc(V, G).

        c(V) puts I_dc onto the quasi-static points of the stepped TLP transient, so the clamp
        passes through every TLP point. It is held flat past the first and the last point.
        """
        return np.interp(rail, self.tlp_rail, self.scale) * self.dc_current(rail, gate)

    def drive_current(self, rail, gate):
        """I_drv(V, G), the driver cell's DC output current with VRC at 0 V and the taps at V/3 and 2V/3."""
        rail = np.clip(rail, self.volts[0], self.volts[-1])
        gate = np.clip(gate, self.volts[0], self.volts[-1])
        return _lookup(self._drive, rail, gate)

    def transfer(self, rail, lag):
        """DRV of the unloaded driver cell at DC with VRC held lag below the rail."""
        rail = np.clip(rail, self.transfer_vdd[0], self.transfer_vdd[-1])
        lag = np.clip(lag, self.transfer_lag[0], self.transfer_lag[-1])
        return _lookup(self._transfer, rail, lag)

    # LEAKAGE

    def leakage(self, temp_c):
        """I(T) = A (T / 300 K)^n exp(-Ea / kT), fitted to the macro's operating point at 0, 27, 55 and 85 C."""
        temps = np.asarray(temp_c, dtype=float) + KELVIN
        return (self.leak_prefactor * (temps / REFERENCE_K) ** self.leak_exponent
                * np.exp(-self.leak_activation / (BOLTZMANN_EV * temps)))

    # STRESS

    def stress(self, ramp):
        """Largest device voltage of a ramp, taken from the transistors and not modelled.

        The largest drain-source voltage of MU and of ML in two transistor ramps of the whole
        macro (10 us and 5 us) is drawn as a straight line in the slope VDD/T. This leaves out
        the gate-source, gate-drain and gate-bulk pairs, the P stack, the diode string, the
        power-down, mismatch, and the jump of VX once the clamp fires.
        """
        slopes = self.vdd / self.stress_ramps
        gain = (self.stress_volts[1] - self.stress_volts[0]) / (slopes[1] - slopes[0])
        return self.stress_volts[0] + gain * (self.vdd / np.asarray(ramp) - slopes[0])


def _lookup(interpolator, first, second):
    first, second = np.broadcast_arrays(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    return interpolator(np.stack([first.ravel(), second.ravel()], axis=-1)).reshape(first.shape)


def load_parameters(path):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from None
    return Parameters(data, str(path))


def load_corners(folder):
    folder = pathlib.Path(folder)
    paths = sorted(folder.glob("*.json")) if folder.is_dir() else []
    if not paths:
        raise ModelError(f"no model parameters in {folder}; run "
                         f"'signoff sim signoff/gomrail.toml model --corner CORNER' first")
    corners = [load_parameters(path) for path in paths]
    names = [corner.corner for corner in corners]
    if len(set(names)) != len(names):
        raise ModelError(f"{folder} holds two parameter files for one corner")
    return corners


# HBM DISCHARGE

@dataclass
class Discharge:
    time: np.ndarray
    pad: np.ndarray
    current: np.ndarray
    gate: np.ndarray

    @property
    def peak(self):
        return float(self.pad.max())

    def split(self):
        """Largest pad voltage before and after a quarter of the current's rise time."""
        return split_peak(self.time, self.pad, self.current)


def split_peak(times, pad, current):
    crest = times[int(np.argmax(current))]
    early = times < crest / 4
    if not early.any() or early.all():
        raise ModelError("the discharge has no samples on one side of a quarter of its rise")
    return float(pad[early].max()), float(pad[~early].max())


def discharge(kv, clamp, c_rail, coupling=0.0, drive=None, c_gate=1.0, end=HBM_END, v_max=None):
    """The HBM network into the rail node V, whose clamp draws clamp(V, G) and whose driver drive(V, G).

        C_h dVc/dt = -I                         C_h charged to kv * 1070 V
        L dI/dt    = Vc - (R + R_bus) I - V
        C_r dV/dt  = I - I_cl(V, G)
        dG/dt      = k dV/dt + I_drv(V, G) / C_g
        V_pad      = V + R_bus I

    k is the rail's coupling into DRV. The trigger's delay is the time that I_drv needs to
    lift C_g, so the turn-on spike and the peak at the current's crest come out of one solve.
    """
    charge = kv * VOLTS_PER_KV

    def slopes(_, state):
        v_cap, current, rail, gate = state
        rail_slope = (current - float(clamp(rail, gate))) / c_rail
        gate_slope = coupling * rail_slope + (float(drive(rail, gate)) / c_gate if drive else 0.0)
        return [-current / C_HBM, (v_cap - (R_HBM + R_BUS) * current - rail) / L_HBM, rail_slope, gate_slope]

    result = solve_ivp(slopes, (0.0, end), [charge, 0.0, 0.0, 0.0], method="LSODA", rtol=1e-6,
                       atol=[1e-3, 1e-8, 1e-6, 1e-6], max_step=0.5e-9)
    if not result.success:
        raise ModelError(f"the HBM solve at {kv:g} kV failed: {result.message}")
    _, current, rail, gate = result.y
    if v_max is not None and rail.max() > v_max:
        raise RangeError(f"the rail reaches {rail.max():.3g} V at {kv:g} kV, past the fitted range of {v_max:g} V")
    return Discharge(result.t, rail + R_BUS * current, current, gate)


def model_discharge(parameters, kv):
    return discharge(kv, parameters.clamp_current, parameters.c_rail, parameters.coupling,
                     parameters.drive_current, parameters.c_gate, v_max=parameters.volts[-1])


def first_crossing(times, values, level):
    above = np.flatnonzero(values >= level)
    if not above.size or above[0] == 0:
        return math.nan
    j = above[0]
    return float(times[j - 1] + (level - values[j - 1]) * (times[j] - times[j - 1]) / (values[j] - values[j - 1]))


# SUPPLY RAMP

def ramp_current(parameters, ramp, points=400):
    """Peak rail current over a ramp from 0 V to VDD in T seconds, and 5 time constants after it.

        s        = VDD / T
        lag(t)   = s RC (1 - exp(-t / RC))              VRC behind the rail
        lift(t)  = g s (1 - exp(-t / tau))              the rail's coupling into DRV
        DRV(t)   = transfer(VDDH, lag) + lift
        I(t)     = I_dc(VDDH, DRV) + C_r s

    DRV's own time constant under the driver's current is left out.
    """
    slope = parameters.vdd / ramp
    end = ramp + 5 * max(parameters.rc, parameters.drv_tau)
    times = np.linspace(0.0, end, points)
    during = times <= ramp
    rail = np.where(during, slope * times, parameters.vdd)
    lag_end = slope * parameters.rc * (1 - math.exp(-ramp / parameters.rc))
    lag = np.where(during, slope * parameters.rc * (1 - np.exp(-times / parameters.rc)),
                   lag_end * np.exp(-(times - ramp) / parameters.rc))
    lift_end = parameters.drv_gain * slope * (1 - math.exp(-ramp / parameters.drv_tau))
    lift = np.where(during, parameters.drv_gain * slope * (1 - np.exp(-times / parameters.drv_tau)),
                    lift_end * np.exp(-(times - ramp) / parameters.drv_tau))
    gate = parameters.transfer(rail, lag) + lift
    current = parameters.dc_current(rail, gate) + np.where(during, parameters.c_rail * slope, 0.0)
    return float(current.max())


def ramp_passes(parameters, ramp):
    return (ramp_current(parameters, ramp) <= RAMP_CURRENT_LIMIT
            and float(parameters.stress(ramp)) <= STRESS_LIMIT)


def shortest_ramp(parameters, low=0.1e-6, high=100e-6, points=121):
    """Shortest ramp time such that it and every longer ramp up to high pass."""
    ramps = np.geomspace(low, high, points)
    passing = np.array([ramp_passes(parameters, ramp) for ramp in ramps])
    if not passing[-1]:
        raise ModelError(f"{parameters.corner}: even a {high * 1e6:g} us ramp fails")
    failing = np.flatnonzero(~passing)
    return float(ramps[failing[-1] + 1]) if failing.size else float(ramps[0])


# FITS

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


# BENCH

def tlp_points(pulses):
    return {
        "rail_v": [pulse.rail for pulse in pulses],
        "gate_v": [pulse.gate for pulse in pulses],
        "current_a": [pulse.current for pulse in pulses],
        "pad_v": [pulse.pad for pulse in pulses],
    }


def bench(args):
    started = clock.monotonic()
    env = blocks.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    (folder / "macro.spice").write_text(blocks.macro_text())
    run = lambda name, text, output: blocks.run_ngspice(folder, name, text, output)
    figures = {}

    # CLAMP AND DRIVER TABLES
    volts = blocks.sweep_points(*blocks.CLAMP_VOLTS)
    scale, (values,) = blocks.read_wrdata(run("clamp", blocks.clamp_deck(header, netlist), "clamp_dc.dat"), 1)
    clamp_table = blocks.grid(scale, values, volts, volts).T  # [rail, gate]
    scale, (values,) = blocks.read_wrdata(run("drive", blocks.drive_deck(header, netlist), "drive_dc.dat"), 1)
    drive_table = blocks.grid(scale, values, volts, volts)  # [rail, gate]

    # STEPPED TLP
    tlp_text = blocks.from_bench(blocks.TLP_DECK, header, netlist)
    pulses, summary = analyse_tlp(run("tlp", tlp_text, "tlp.dat"), args.pulses)
    figures["tlp_v_1p3a_v"] = summary["v_1p3a_v"]

    # TRIGGER
    trigger_time, (_, pad, current, gate) = blocks.read_wrdata(
        run("trigger", blocks.trigger_deck(header, netlist), "trigger.dat"), 4)
    blocks.check_end(trigger_time, blocks.TRIGGER_END, "trigger")
    drive_interpolator = RegularGridInterpolator((volts, volts), drive_table)
    drive = lambda rail, gate: drive_interpolator((min(max(rail, 0), volts[-1]), min(max(gate, 0), volts[-1])))
    c_rail, coupling, c_gate, trigger_rms = fit_trigger(trigger_time, pad - R_BUS * current, current, gate, drive)
    figures.update(c_rail_pf=c_rail * 1e12, coupling=coupling, c_gate_pf=c_gate * 1e12, trigger_fit_rms_v=trigger_rms)

    # LEAKAGE
    leak_currents = []
    for temp in blocks.LEAK_TEMPS:
        (folder / f"header_{temp}.spice").write_text(blocks.header_at(header, temp))
        printed = blocks.read_printed(run(f"leak_{temp}", blocks.leak_deck(f"header_{temp}.spice", netlist, vdd, temp),
                                          f"leak_{temp}.txt"))
        if "leak" not in printed:
            raise ModelError(f"the leakage run at {temp} C printed no current")
        leak_currents.append(printed["leak"])
    prefactor, exponent, activation, leak_error = fit_leakage(blocks.LEAK_TEMPS, leak_currents)
    figures["leak_fit_error_pct"] = 100 * leak_error

    # RAMP BLOCKS
    detector_time, (rail, vrc) = blocks.read_wrdata(run("detector", blocks.detector_deck(header, netlist, vdd),
                                                        "detector.dat"), 2)
    blocks.check_end(detector_time, 10e-6, "detector")
    rc = float(rail[-1] - vrc[-1]) / (vdd / 10e-6)
    lags = blocks.sweep_points(*blocks.DRIVER_LAG)
    rails = blocks.sweep_points(0.0, vdd, 0.05)
    scale, (values,) = blocks.read_wrdata(run("transfer", blocks.transfer_deck(header, netlist, vdd),
                                              "transfer_dc.dat"), 1)
    transfer_table = blocks.grid(scale, values, rails, lags).T  # [rail, lag]
    coupling_time, (rail, drv) = blocks.read_wrdata(run("coupling", blocks.coupling_deck(header, netlist, vdd),
                                                        "coupling.dat"), 2)
    blocks.check_end(coupling_time, 4e-6, "coupling")
    drv_gain, drv_tau = fit_drv_coupling(coupling_time, rail, drv, 1e-6)
    figures.update(detector_rc_us=rc * 1e6, drv_coupling_v_per_v_us=drv_gain * 1e6)

    ramp_volts = []
    ramp_currents = []
    for ramp in blocks.RAMPS:
        name = f"ramp_{ramp * 1e6:g}us"
        ramp_time, (rail_current, mu_vds, vx, _) = blocks.read_wrdata(
            run(name, blocks.ramp_deck(header, netlist, vdd, ramp), f"{name}.dat"), 4)
        blocks.check_end(ramp_time, ramp + blocks.RAMP_HOLD, name)
        ramp_volts.append(max(float(mu_vds.max()), float(vx.max())))
        ramp_currents.append(float(rail_current.max()))
    stress_count = blocks.STRESS_RAMPS
    if max(ramp_currents[:stress_count]) > RAMP_CURRENT_LIMIT:
        raise ModelError(f"the clamp fires on a {blocks.RAMPS[stress_count - 1] * 1e6:g} us ramp, "
                         f"so the device voltage has no line to follow")

    # TRANSISTOR HBM
    transistor = {}
    for kv in args.kv:
        name = f"hbm_{kv:g}kv"
        text = blocks.from_bench(blocks.HBM_DECK, header, netlist, {"kv": f"{kv:g}"},
                                 f"wrdata {name}.dat v(pad) i(vsense) v(xdut.drv)\n")
        hbm_time, (hbm_pad, hbm_current, hbm_drv) = blocks.read_wrdata(run(name, text, f"{name}.dat"), 3)
        blocks.check_end(hbm_time, HBM_END, name)
        transistor[kv] = (hbm_time, hbm_pad, hbm_current, hbm_drv)

    # PARAMETERS
    data = {
        "corner": corner, "process": env["SIGNOFF_PROCESS"], "res": env["SIGNOFF_RES"], "cap": env["SIGNOFF_CAP"],
        "vdd_v": vdd, "temp_c": float(env["SIGNOFF_TEMP"]),
        "table_v": volts.tolist(), "clamp_a": clamp_table.tolist(), "drive_a": drive_table.tolist(),
        "tlp": tlp_points(pulses),
        "c_rail_f": c_rail, "coupling": coupling, "c_gate_f": c_gate,
        "leak": {"temps_c": list(blocks.LEAK_TEMPS), "current_a": leak_currents,
                 "prefactor_a": prefactor, "exponent": exponent, "activation_ev": activation},
        "detector_rc_s": rc,
        "transfer": {"vdd_v": rails.tolist(), "lag_v": lags.tolist(), "drv_v": transfer_table.tolist()},
        "drv_coupling": {"gain_s": drv_gain, "tau_s": drv_tau},
        "stress": {"ramp_s": list(blocks.RAMPS[:stress_count]), "device_v": ramp_volts[:stress_count]},
        "transistor_ramp": {"ramp_s": list(blocks.RAMPS), "rail_a": ramp_currents, "device_v": ramp_volts},
        "transistor_peak_v": {f"{kv:g}": float(record[1].max()) for kv, record in transistor.items()},
    }
    parameters = Parameters(data, "the fitted parameters")

    # MODEL AGAINST TRANSISTORS
    for kv, (hbm_time, hbm_pad, hbm_current, hbm_drv) in transistor.items():
        result = model_discharge(parameters, kv)
        tag = "" if kv == args.kv[0] else f"_{kv:g}kv"
        model_spike, model_crest = result.split()
        spike, crest = split_peak(hbm_time, hbm_pad, hbm_current)
        figures[f"model_peak{tag}_v"] = result.peak
        figures[f"transistor_peak{tag}_v"] = float(hbm_pad.max())
        figures[f"model_spike{tag}_v"] = model_spike
        figures[f"transistor_spike{tag}_v"] = spike
        figures[f"model_crest{tag}_v"] = model_crest
        figures[f"transistor_crest{tag}_v"] = crest
        figures[f"model_spike_sets_peak{tag}"] = float(model_spike > model_crest)
        figures[f"transistor_spike_sets_peak{tag}"] = float(spike > crest)
        figures[f"model_drv_1v{tag}_ns"] = first_crossing(result.time, result.gate, 1.0) * 1e9
        figures[f"transistor_drv_1v{tag}_ns"] = first_crossing(hbm_time, hbm_drv, 1.0) * 1e9
        error_name = "hbm_error_pct" if not tag else f"hbm_error{tag}_pct"
        figures[error_name] = 100 * abs(result.peak - hbm_pad.max()) / hbm_pad.max()

    figures["leak_model_ua"] = float(parameters.leakage(parameters.temp)) * 1e6
    figures["leak_transistor_ua"] = float(np.interp(parameters.temp, blocks.LEAK_TEMPS, leak_currents)) * 1e6
    for ramp, measured in zip(blocks.RAMPS, ramp_currents):
        figures[f"ramp_{ramp * 1e6:g}us_model_ma"] = ramp_current(parameters, ramp) * 1e3
        figures[f"ramp_{ramp * 1e6:g}us_transistor_ma"] = measured * 1e3
    figures["shortest_ramp_us"] = shortest_ramp(parameters) * 1e6

    # OUTPUT
    text = json.dumps(data)
    (folder / "model.json").write_text(text)
    PARAMETER_DIR.mkdir(parents=True, exist_ok=True)
    (PARAMETER_DIR / f"{corner}.json").write_text(text)
    figures["bench_s"] = clock.monotonic() - started
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} came out as {value}")
        print(f"{name} = {value:.6g}")
    return 0


# SWEEPS

def parse_values(words, name):
    """Numbers, or START:STOP:STEP ranges with STOP included."""
    values = []
    for word in words:
        parts = word.split(":")
        try:
            numbers = [float(part) for part in parts]
        except ValueError:
            raise ModelError(f"{name} {word!r} is not a number or a START:STOP:STEP range") from None
        if len(numbers) == 1:
            values.append(numbers[0])
        elif len(numbers) == 3 and numbers[2] > 0 and numbers[1] >= numbers[0]:
            count = int(math.floor((numbers[1] - numbers[0]) / numbers[2] + 1e-9)) + 1
            values.extend(numbers[0] + numbers[2] * np.arange(count))
        else:
            raise ModelError(f"{name} {word!r} is not a rising START:STOP:STEP range")
    if not values or any(not math.isfinite(value) for value in values):
        raise ModelError(f"{name} holds no usable value")
    return [round(value, 9) for value in values]


def worst(rows, key, value):
    """For each key, the row with the largest value, first in order on a tie. None is past any value."""
    rank = lambda row: math.inf if row[value] is None else row[value]
    chosen = {}
    for row in rows:
        if row[key] not in chosen or rank(row) > rank(chosen[row[key]]):
            chosen[row[key]] = row
    return chosen


def sweep_rows(corners, levels):
    rows = []
    for parameters in corners:
        for kv in levels:
            if kv <= 0:
                raise ModelError(f"{kv:g} kV is not a discharge")
            transistor = parameters.transistor_peaks.get(kv)
            row = {"corner": parameters.corner, "kv": kv, "model_peak_v": None, "spike_v": None, "crest_v": None,
                   "peak_current_a": None, "transistor_peak_v": transistor, "error_pct": None, "note": ""}
            try:
                result = model_discharge(parameters, kv)
            except RangeError:
                row["note"] = f"over {parameters.volts[-1]:g} V"
                rows.append(row)
                continue
            row["spike_v"], row["crest_v"] = result.split()
            row["model_peak_v"] = result.peak
            row["peak_current_a"] = float(result.current.max())
            if transistor is not None:
                row["error_pct"] = 100 * abs(result.peak - transistor) / transistor
            rows.append(row)
    return rows, worst(rows, "kv", "model_peak_v")


def ramp_rows(corners, ramps):
    rows = []
    shortest = {}
    for parameters in corners:
        shortest[parameters.corner] = shortest_ramp(parameters)
        for ramp in ramps:
            if ramp <= 0:
                raise ModelError(f"a ramp of {ramp:g} us is not a ramp")
            rows.append({
                "corner": parameters.corner, "ramp_us": ramp,
                "rail_ma": ramp_current(parameters, ramp * 1e-6) * 1e3,
                "stress_v": float(parameters.stress(ramp * 1e-6)),
                "passes": ramp_passes(parameters, ramp * 1e-6),
                "shortest_us": shortest[parameters.corner] * 1e6,
            })
    longest = max(shortest, key=lambda name: shortest[name])
    return rows, longest


def leak_rows(corners, temps):
    rows = [{"corner": parameters.corner, "temp_c": temp, "leak_ua": float(parameters.leakage(temp)) * 1e6}
            for parameters in corners for temp in temps]
    return rows, worst(rows, "temp_c", "leak_ua")


def format_cell(value):
    if value is None:
        return "-"
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def print_table(rows, columns):
    table = [columns] + [[format_cell(row[column]) for column in columns] for row in rows]
    widths = [max(len(line[index]) for line in table) for index in range(len(columns))]
    for line in table:
        print("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(columns)
        for row in rows:
            writer.writerow(["" if row[column] is None else row[column] for column in columns])


def sweep_main(args):
    corners = load_corners(args.dir)
    rows, highest = sweep_rows(corners, parse_values(args.kv, "--kv"))
    columns = ["corner", "kv", "model_peak_v", "spike_v", "crest_v", "peak_current_a", "transistor_peak_v",
               "error_pct", "note"]
    print_table(rows, columns)
    print()
    for kv, row in highest.items():
        peak = row["note"] or f"{row['model_peak_v']:.4g} V"
        print(f"worst at {kv:g} kV: {row['corner']}, {peak}")
    if any(row["note"] for row in rows):
        print("A rail over the top of the clamp table is not held by the channels alone, "
              "which have no snapback in the kit's models.")
    return rows, columns


def ramp_main(args):
    corners = load_corners(args.dir)
    rows, longest = ramp_rows(corners, parse_values(args.ramps, "--ramps"))
    columns = ["corner", "ramp_us", "rail_ma", "stress_v", "passes", "shortest_us"]
    print_table(rows, columns)
    print()
    shortest = next(row["shortest_us"] for row in rows if row["corner"] == longest)
    print(f"worst: {longest} tolerates ramps of {shortest:.3g} us and longer")
    return rows, columns


def leak_main(args):
    corners = load_corners(args.dir)
    rows, highest = leak_rows(corners, parse_values(args.temps, "--temps"))
    columns = ["corner", "temp_c", "leak_ua"]
    print_table(rows, columns)
    print()
    for temp, row in highest.items():
        print(f"worst at {temp:g} C: {row['corner']}, {row['leak_ua']:.4g} uA")
    return rows, columns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gomrail.model", description="The Gomrail clamp model.")
    commands = parser.add_subparsers(dest="command", required=True)

    bench_parser = commands.add_parser("bench", help="fit the parameters at one corner (run by signoff)")
    bench_parser.add_argument("--kv", type=float, nargs="+", default=[2.0, 4.0],
                              help="transistor HBM levels, the first judged (default 2 4)")
    bench_parser.add_argument("--pulses", type=int, default=10, help="pulses in the tlp bench (default 10)")

    tlp_parser = commands.add_parser("tlp", help="figures of one tlp bench record")
    tlp_parser.add_argument("file", help="wrdata output: line, pad, current and DRV")
    tlp_parser.add_argument("--pulses", type=int, required=True, help="pulses the record must hold")

    for name, option, default, text in (
        ("sweep", "--kv", ["1:8:1"], "HBM levels in kV, numbers or START:STOP:STEP (default 1:8:1)"),
        ("ramp", "--ramps", ["0.5", "1", "2", "3", "5", "10", "20"], "ramp times in us (default 0.5 to 20)"),
        ("leak", "--temps", ["0:85:5"], "temperatures in C (default 0:85:5)"),
    ):
        sub = commands.add_parser(name, help=f"{name} from the stored parameters")
        sub.add_argument(option, nargs="+", default=default, help=text)
        sub.add_argument("--dir", default=str(PARAMETER_DIR), help="folder of CORNER.json files (default build/model)")
        sub.add_argument("--csv", help="also write the table to this file")

    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            return bench(args)
        if args.command == "tlp":
            return tlp_main(args)
        rows, columns = {"sweep": sweep_main, "ramp": ramp_main, "leak": leak_main}[args.command](args)
        if args.csv:
            write_csv(args.csv, rows, columns)
    except MeasureError as error:
        print(f"gomrail.model {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
