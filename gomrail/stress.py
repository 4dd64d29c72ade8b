import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from gomrail import MeasureError
from gomrail.netlist import classify
from gomrail.raw import read_raw

GATE_PAIRS = (
    ("gate-source", "gate", "source"),
    ("gate-drain", "gate", "drain"),
    ("gate-bulk", "gate", "bulk"),
)
PAIRS = GATE_PAIRS + (("drain-source", "drain", "source"),)

DEFAULT_FILES = {
    "deck": "run.sp",
    "op": "wake_op.raw",
    "tran": "wake_tran.raw",
    "split_file": "wake_split.txt",
}


@dataclass
class Worst:
    volts: float
    device: str
    pair: str
    time: float | None  # None at the operating point

    def describe(self, unit="us"):
        scale = {"us": 1e6, "ns": 1e9}[unit]
        when = "at the operating point" if self.time is None else f"at {self.time * scale:.6g} {unit}"
        return f"{self.device} {self.pair} {self.volts:.4f} V {when}"


@dataclass
class Result:
    stress: Worst  # operating point and transient up to t_mid
    down_stress: Worst  # transient after t_mid
    devices: int
    passives: int  # kit passives, which hold no gate oxide


def read_split(path):
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read split file {path}: {error.strerror}") from None
    match = re.fullmatch(r"\s*t_mid\s*=\s*(\S+)\s*", text)
    try:
        t_mid = float(match.group(1)) if match else math.nan
    except ValueError:
        t_mid = math.nan
    if not math.isfinite(t_mid):
        raise MeasureError(f"split file {path} does not hold one line 't_mid = <seconds>'")
    return t_mid


def terminal_voltages(devices, vectors, source):
    """Drain, gate, source and bulk waveforms of every device, in the order given."""
    length = len(next(iter(vectors.values())))
    terminals = []
    missing = []
    for device in devices:
        voltages = {}
        for terminal in ("drain", "gate", "source", "bulk"):
            net = getattr(device, terminal)
            if net == "0":
                voltages[terminal] = np.zeros(length)
            elif net in vectors:
                voltages[terminal] = vectors[net]
            else:
                missing.append(f"{device.name} {terminal} net {net}")
        if len(voltages) == 4:
            terminals.append(voltages)
    if missing:
        raise MeasureError(f"{source}: measured {len(terminals)} of the {len(devices)} MOS devices in the netlist, "
                           f"no voltage for {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return terminals


def worst(devices, terminals, times, select, pairs=PAIRS):
    """Largest terminal-pair voltage over the selected points, the first found on a tie."""
    found = None
    for device, voltages in zip(devices, terminals):
        for pair, first, second in pairs:
            stress = np.abs(voltages[first][select] - voltages[second][select])
            index = int(np.argmax(stress))
            if found is None or stress[index] > found.volts:
                time = None if times is None else float(times[select][index])
                found = Worst(float(stress[index]), device.name, pair, time)
    return found


def count_line(devices, passives):
    return f"measured {devices} of {devices} MOS devices, and {passives} kit passives left out"


def measure(deck, op, tran, split_file):
    devices, passives = classify(deck)
    if not devices:
        raise MeasureError(f"{deck} holds no MOS device")
    t_mid = read_split(split_file)

    op_plot = read_raw(op)
    tran_plot = read_raw(tran)
    if tran_plot.scale_name != "time":
        raise MeasureError(f"{tran} is not a transient, its scale is {tran_plot.scale_name}")
    times = tran_plot.scale
    up = times <= t_mid
    down = ~up
    if not up.any():
        raise MeasureError(f"{tran} has no point at or before t_mid = {t_mid * 1e6:.6g} us")
    if not down.any():
        raise MeasureError(f"{tran} has no point after t_mid = {t_mid * 1e6:.6g} us, it ends at {times[-1] * 1e6:.6g} us")

    op_terminals = terminal_voltages(devices, op_plot.vectors, op)
    tran_terminals = terminal_voltages(devices, tran_plot.vectors, tran)
    everything = np.ones(len(op_plot.scale), dtype=bool)
    at_op = worst(devices, op_terminals, None, everything)
    rising = worst(devices, tran_terminals, times, up)
    stress = rising if rising.volts > at_op.volts else at_op
    return Result(stress, worst(devices, tran_terminals, times, down), len(devices), passives)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gomrail.stress",
        description="Largest MOS terminal voltage of the wake bench, before and after t_mid.",
    )
    parser.add_argument("--dir", help="run folder for every file not given (default $SIGNOFF_DIR)")
    parser.add_argument("--deck", help="deck as simulated (run.sp)")
    parser.add_argument("--op", help="operating-point raw file (wake_op.raw)")
    parser.add_argument("--tran", help="transient raw file (wake_tran.raw)")
    parser.add_argument("--split-file", help="file holding 't_mid = <seconds>' (wake_split.txt)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    paths = {}
    for option, name in DEFAULT_FILES.items():
        paths[option] = getattr(args, option)
        if paths[option] is None:
            if not folder:
                parser.error(f"--{option.replace('_', '-')} is needed without --dir or SIGNOFF_DIR")
            paths[option] = os.path.join(folder, name)

    try:
        result = measure(**paths)
    except MeasureError as error:
        print(f"gomrail.stress: {error}", file=sys.stderr)
        return 1

    print(f"stress_v = {result.stress.volts:.6f}")
    print(f"down_stress_v = {result.down_stress.volts:.6f}")
    print(count_line(result.devices, result.passives))
    print(f"worst stress: {result.stress.describe()}")
    print(f"worst down stress: {result.down_stress.describe()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
