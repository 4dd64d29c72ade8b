import argparse
import csv
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from gomrail import MeasureError, ModelError
from gomrail import blocks, tlp
from gomrail.parameters import PARAMETER_DIR, load_corners, select_corners, specified_corners

HBM_END = 200e-9

# RAMP AND STANDBY LIMITS
RAMP_CURRENT_LIMIT = 1e-3
STRESS_LIMIT = 1.98
BOLTZMANN_EV = 8.617333e-5
KELVIN = 273.15
REFERENCE_K = 300.0


class RangeError(ModelError):
    """The rail leaves the voltage range of the clamp table."""


# CLAMP

def clamp_current(parameters, rail, gate):
    """I_cl(V, G) = c(V) I_dc(V, G).

    c(V) puts I_dc onto the quasi-static points of the stepped TLP transient, so the clamp
    passes through every TLP point. It is held flat past the first and the last point.
    """
    return np.interp(rail, parameters.tlp_rail, parameters.scale) * parameters.dc_current(rail, gate)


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

        C_h dVc/dt = -I                         C_h charged to kv * volts_per_kv
        L dI/dt    = Vc - (R + R_bus) I - V
        C_r dV/dt  = I - I_cl(V, G)
        dG/dt      = k dV/dt + I_drv(V, G) / C_g
        V_pad      = V + R_bus I

    C_h, L, R, R_bus and volts_per_kv are the hbm bench's own. k is the rail's coupling into
    DRV. The trigger's delay is the time that I_drv needs to lift C_g, so the turn-on spike
    and the peak at the current's crest come out of one solve.
    """
    network = blocks.tester()
    charge = kv * network.volts_per_kv
    series = network.r_hbm + network.r_bus

    def slopes(_, state):
        v_cap, current, rail, gate = state
        rail_slope = (current - float(clamp(rail, gate))) / c_rail
        gate_slope = coupling * rail_slope + (float(drive(rail, gate)) / c_gate if drive else 0.0)
        return [-current / network.c_hbm, (v_cap - series * current - rail) / network.l_hbm, rail_slope, gate_slope]

    result = solve_ivp(slopes, (0.0, end), [charge, 0.0, 0.0, 0.0], method="LSODA", rtol=1e-6,
                       atol=[1e-3, 1e-8, 1e-6, 1e-6], max_step=0.5e-9)
    if not result.success:
        raise ModelError(f"the HBM solve at {kv:g} kV failed: {result.message}")
    _, current, rail, gate = result.y
    if v_max is not None and rail.max() > v_max:
        raise RangeError(f"the rail reaches {rail.max():.3g} V at {kv:g} kV, past the fitted range of {v_max:g} V")
    return Discharge(result.t, rail + network.r_bus * current, current, gate)


def model_discharge(parameters, kv):
    return discharge(kv, lambda rail, gate: clamp_current(parameters, rail, gate), parameters.c_rail,
                     parameters.coupling, parameters.drive_current, parameters.c_gate, v_max=parameters.volts[-1])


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


def ramp_stress(parameters, ramp):
    """Largest device voltage of a ramp, taken from the transistors and not modelled.

    The largest drain-source voltage of MU and of ML in two transistor ramps of the whole
    macro (10 us and 5 us) is drawn as a straight line in the slope VDD/T. This leaves out
    the gate-source, gate-drain and gate-bulk pairs, the P stack, the diode string, the
    power-down, mismatch, and the jump of VX once the clamp fires.
    """
    slopes = parameters.vdd / parameters.stress_ramps
    volts = parameters.stress_volts
    gain = (volts[1] - volts[0]) / (slopes[1] - slopes[0])
    return volts[0] + gain * (parameters.vdd / np.asarray(ramp) - slopes[0])


def ramp_passes(parameters, ramp):
    return (ramp_current(parameters, ramp) <= RAMP_CURRENT_LIMIT
            and float(ramp_stress(parameters, ramp)) <= STRESS_LIMIT)


def shortest_ramp(parameters, low=0.1e-6, high=100e-6, points=121):
    """Shortest ramp time such that it and every longer ramp up to high pass."""
    ramps = np.geomspace(low, high, points)
    passing = np.array([ramp_passes(parameters, ramp) for ramp in ramps])
    if not passing[-1]:
        raise ModelError(f"{parameters.corner}: even a {high * 1e6:g} us ramp fails")
    failing = np.flatnonzero(~passing)
    return float(ramps[failing[-1] + 1]) if failing.size else float(ramps[0])


# STANDBY

def leakage(parameters, temp_c):
    """I(T) = A (T / 300 K)^n exp(-Ea / kT), fitted to the macro's operating point at 0, 27, 55 and 85 C."""
    temps = np.asarray(temp_c, dtype=float) + KELVIN
    return (parameters.leak_prefactor * (temps / REFERENCE_K) ** parameters.leak_exponent
            * np.exp(-parameters.leak_activation / (BOLTZMANN_EV * temps)))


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
                "stress_v": float(ramp_stress(parameters, ramp * 1e-6)),
                "passes": ramp_passes(parameters, ramp * 1e-6),
                "shortest_us": shortest[parameters.corner] * 1e6,
            })
    longest = max(shortest, key=lambda name: shortest[name])
    return rows, longest


def leak_rows(corners, temps):
    rows = [{"corner": parameters.corner, "temp_c": temp, "leak_ua": float(leakage(parameters, temp)) * 1e6}
            for parameters in corners for temp in temps]
    return rows, worst(rows, "temp_c", "leak_ua")


# TABLES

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


def check_csv(path):
    folder = pathlib.Path(path).resolve().parent
    if not folder.is_dir():
        raise ModelError(f"cannot write {path}: the folder {folder} does not exist")


def write_csv(path, rows, columns):
    try:
        with open(path, "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(columns)
            for row in rows:
                writer.writerow(["" if row[column] is None else row[column] for column in columns])
    except OSError as error:
        raise ModelError(f"cannot write {path}: {error.strerror}") from None


# COMMANDS

def chosen_corners(args):
    wanted = args.corners or specified_corners()
    if len(set(wanted)) != len(wanted):
        raise ModelError(f"--corners names a corner twice: {' '.join(wanted)}")
    return select_corners(load_corners(args.dir), wanted, args.dir)


def tlp_main(args):
    found, figures = tlp.analyse(args.file, args.pulses)
    tlp.print_figures(found, figures)


def sweep_main(args):
    corners = chosen_corners(args)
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
    corners = chosen_corners(args)
    rows, longest = ramp_rows(corners, parse_values(args.ramps, "--ramps"))
    columns = ["corner", "ramp_us", "rail_ma", "stress_v", "passes", "shortest_us"]
    print_table(rows, columns)
    print()
    shortest = next(row["shortest_us"] for row in rows if row["corner"] == longest)
    print(f"worst: {longest} tolerates ramps of {shortest:.3g} us and longer")
    return rows, columns


def leak_main(args):
    corners = chosen_corners(args)
    rows, highest = leak_rows(corners, parse_values(args.temps, "--temps"))
    columns = ["corner", "temp_c", "leak_ua"]
    print_table(rows, columns)
    print()
    for temp, row in highest.items():
        print(f"worst at {temp:g} C: {row['corner']}, {row['leak_ua']:.4g} uA")
    return rows, columns


def main(argv=None, bench=None):
    """The model's commands. The bench command runs bench(args), which python3 -m gomrail.model passes in,
    because the bench imports the equations and they import nothing of it."""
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
        sub.add_argument("--corners", nargs="+", metavar="CORNER",
                         help="corners to cover, each of which must have parameters (default the five of the macro's limits)")
        sub.add_argument("--csv", help="also write the table to this file")

    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            if bench is None:
                raise ModelError("the bench runs only as python3 -m gomrail.model bench")
            return bench(args)
        if args.command == "tlp":
            tlp_main(args)
            return 0
        if args.csv:
            check_csv(args.csv)
        rows, columns = {"sweep": sweep_main, "ramp": ramp_main, "leak": leak_main}[args.command](args)
        if args.csv:
            write_csv(args.csv, rows, columns)
    except MeasureError as error:
        print(f"gomrail.model {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
