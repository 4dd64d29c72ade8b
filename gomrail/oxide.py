"""Largest gate-oxide voltage of every MOS over a discharge transient."""

import argparse
import sys

from gomrail import MeasureError
from gomrail.netlist import classify
from gomrail.raw import read_raw
from gomrail.stress import GATE_PAIRS, count_line, terminal_voltages, worst


def measure(deck, tran, start=0.0):
    devices, passives = classify(deck)
    if not devices:
        raise MeasureError(f"{deck} holds no MOS device")
    plot = read_raw(tran)
    if plot.scale_name != "time":
        raise MeasureError(f"{tran} is not a transient, its scale is {plot.scale_name}")
    times = plot.scale
    select = times >= start
    if not select.any():
        raise MeasureError(f"{tran} has no point at or after {start * 1e9:.6g} ns")
    terminals = terminal_voltages(devices, plot.vectors, tran)
    found = worst(devices, terminals, times, select, GATE_PAIRS)
    device = next(device for device in devices if device.name == found.device)
    first, second = found.pair.split("-")
    nets = f"{first} on {getattr(device, first)}, {second} on {getattr(device, second)}"
    return found, nets, count_line(len(devices), passives)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gomrail.oxide", description=__doc__)
    parser.add_argument("deck", help="deck as simulated (run.sp)")
    parser.add_argument("tran", help="transient raw file")
    parser.add_argument("--name", default="gate_stress_v", help="name of the printed figure")
    parser.add_argument("--start", type=float, default=0.0, help="seconds before which points are left out")
    args = parser.parse_args(argv)

    try:
        found, nets, counted = measure(args.deck, args.tran, args.start)
    except MeasureError as error:
        print(f"gomrail.oxide: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {found.volts:.6f}")
    print(counted)
    print(f"worst gate stress: {found.describe(unit='ns')} ({nets})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
