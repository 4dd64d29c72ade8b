from dataclasses import dataclass

import numpy as np

from gomrail import ModelError
from gomrail import blocks

R_LINE = 50.0
WINDOW = (0.7, 0.9)  # of the pulse width at half height
REST_LIMIT = 0.1  # V on the rail or DRV before a pulse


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


def pulses(times, source, pad, current, gate, expected):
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

    r_bus = blocks.tester().r_bus
    found = []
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
        found.append(Pulse(
            level=top / R_LINE, start=float(times[first]), window=window,
            pad=pad_qs, rail=pad_qs - r_bus * current_qs, current=current_qs, gate=gate_qs,
            overshoot=float(pad[during].max()) - pad_qs,
            ringing=float(residual.max() - residual.min()),
            rest=max(abs(float(pad[before])), abs(float(gate[before]))),
        ))
    return found


def summary(found, end_rest):
    currents = np.array([pulse.current for pulse in found])
    pads = np.array([pulse.pad for pulse in found])
    level = blocks.HBM_PEAK_CURRENT
    if np.any(np.diff(currents) <= 0):
        raise ModelError("the quasi-static current does not rise from level to level")
    if not currents[0] <= level <= currents[-1]:
        raise ModelError(f"{level:g} A lies outside the measured currents {currents[0]:.3g} to {currents[-1]:.3g} A")
    rest = max([pulse.rest for pulse in found] + [end_rest])
    if rest > REST_LIMIT:
        raise ModelError(f"the rail or DRV sits at {rest:.3g} V before a pulse, so the gaps are too short")
    return {
        "v_1p3a_v": float(np.interp(level, currents, pads)),
        "ring_max_mv": 1e3 * max(pulse.ringing for pulse in found),
        "overshoot_max_v": max(pulse.overshoot for pulse in found),
        "rest_max_v": rest,
    }


def read(path):
    """Time, line, pad, current and DRV of the tlp bench's wrdata file."""
    time_axis, (source, pad, current, gate) = blocks.read_wrdata(path, 4)
    return time_axis, source, pad, current, gate


def analyse(path, expected):
    times, source, pad, current, gate = read(path)
    found = pulses(times, source, pad, current, gate, expected)
    end_rest = max(abs(float(pad[-1])), abs(float(gate[-1])))
    return found, summary(found, end_rest)


def points(found):
    """The quasi-static points that the model's clamp is fitted to.

    The hold keeps the clamp on harder once it has fired, so below its knee a
    higher level can leave the rail lower. Only the levels above the last such
    fall are kept, because the fit scales the clamp's table along a rising rail.
    """
    start = 0
    for index in range(len(found) - 1):
        if found[index + 1].rail <= found[index].rail:
            start = index + 1
    kept = found[start:]
    return {
        "rail_v": [pulse.rail for pulse in kept],
        "gate_v": [pulse.gate for pulse in kept],
        "current_a": [pulse.current for pulse in kept],
        "pad_v": [pulse.pad for pulse in kept],
    }


def fitted(found):
    """points(), refused when the kept levels leave out the 1.3 A that the model is judged at."""
    kept = points(found)
    currents = kept["current_a"]
    level = blocks.HBM_PEAK_CURRENT
    if not currents[0] <= level <= currents[-1]:
        raise ModelError(f"the TLP rail rises only over {len(currents)} levels, "
                         f"{currents[0]:.3g} to {currents[-1]:.3g} A, which leave out {level:g} A")
    return kept


def print_figures(found, figures):
    for number, pulse in enumerate(found, 1):
        print(f"level_{number}_a = {pulse.level:.4f}")
        print(f"v_{number}_v = {pulse.pad:.5f}")
        print(f"i_{number}_a = {pulse.current:.5f}")
        print(f"overshoot_{number}_v = {pulse.overshoot:.5f}")
        print(f"ring_{number}_mv = {pulse.ringing * 1e3:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
