import json
import math
import pathlib
import tomllib

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from gomrail import ModelError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMETER_DIR = ROOT / "build" / "model"
LIMITS = ROOT / "signoff" / "gomrail.limits.toml"
CURRENT_FLOOR = 1e-18  # A, under the log interpolation of the clamp table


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

    # TABLE LOOKUPS

    def dc_current(self, rail, gate):
        """I_dc(V, G), the clamp cell's DC current with MU's gate on V/2, interpolated on its log."""
        rail = np.clip(rail, self.volts[0], self.volts[-1])
        gate = np.clip(gate, self.volts[0], self.volts[-1])
        return np.exp(_lookup(self._clamp_log, rail, gate))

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


def _lookup(interpolator, first, second):
    first, second = np.broadcast_arrays(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    return interpolator(np.stack([first.ravel(), second.ravel()], axis=-1)).reshape(first.shape)


def load(path):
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
        raise ModelError(f"no model parameters in {folder}; run `make model` first, which builds the "
                         f"extracted cells and writes build/model/CORNER.json for every corner")
    corners = [load(path) for path in paths]
    names = [corner.corner for corner in corners]
    if len(set(names)) != len(names):
        raise ModelError(f"{folder} holds two parameter files for one corner")
    return corners


def specified_corners():
    """The corners of the macro's rows, in the order of its limits."""
    try:
        with open(LIMITS, "rb") as file:
            return [corner["name"] for corner in tomllib.load(file)["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the corners of {LIMITS}: {error}") from None


def select_corners(corners, wanted, folder):
    """The parameters of exactly the wanted corners, in that order, or ModelError naming those it lacks."""
    by_name = {parameters.corner: parameters for parameters in corners}
    missing = [name for name in wanted if name not in by_name]
    if missing:
        raise ModelError(f"{folder} holds no parameters for {', '.join(missing)}, so no worst over "
                         f"{', '.join(wanted)} is taken; run `make model` for the corners it lacks, "
                         f"or name the corners to cover with --corners")
    return [by_name[name] for name in wanted]


def save(data, *paths):
    text = json.dumps(data)
    for path in paths:
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
