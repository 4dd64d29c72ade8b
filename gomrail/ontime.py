import argparse
import math
import pathlib
import sys

import numpy as np

from gomrail import MeasureError

END_TOLERANCE = 1e-6  # relative, for the last time point against --end
ON_FRACTION = 0.1


def read_wrdata(path):
    """Time (s) and current (mA) columns of an ngspice wrdata file of one vector."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    times = []
    currents = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            time, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not two numbers: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(current)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite: {line.strip()!r}")
        if times and time <= times[-1]:
            raise MeasureError(f"{path} line {number}: time {time:g} s does not increase")
        times.append(time)
        currents.append(current)
    if not times:
        raise MeasureError(f"{path} holds no data")
    return np.array(times), np.array(currents)


def on_time(times, currents, end, min_peak_ma=20.0):
    """Time from the step at t = 0 to the first fall below 10% of the peak, and the peak."""
    if times[-1] < end * (1 - END_TOLERANCE):
        raise MeasureError(f"the record ends at {times[-1] * 1e6:.6g} us, before the end of the run at {end * 1e6:.6g} us")
    peak = float(currents.max())
    if peak < min_peak_ma:
        raise MeasureError(f"the clamp current never reaches {min_peak_ma:g} mA, peak {peak:.4g} mA")
    threshold = ON_FRACTION * peak

    start = int(np.argmax(currents > threshold))
    below = np.flatnonzero(currents[start:] <= threshold)
    if not below.size:
        raise MeasureError(f"the clamp current never falls below {ON_FRACTION:.0%} of its peak "
                           f"({threshold:.4g} mA of {peak:.4g} mA) by {times[-1] * 1e6:.6g} us")
    after = start + int(below[0])
    before = after - 1
    fraction = (currents[before] - threshold) / (currents[before] - currents[after])
    return float(times[before] + fraction * (times[after] - times[before])), peak


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gomrail.ontime",
        description="On-time and peak of the clamp current after a step at t = 0.",
    )
    parser.add_argument("file", help="wrdata output: time in s and clamp current in mA, no header")
    parser.add_argument("--end", type=float, required=True, help="end time of the run in s")
    parser.add_argument("--min-peak-ma", type=float, default=20.0, help="smallest peak that counts as firing (default 20)")
    args = parser.parse_args(argv)
    if not args.end > 0:
        parser.error("--end must be a positive time in s")

    try:
        times, currents = read_wrdata(args.file)
        duration, peak = on_time(times, currents, args.end, args.min_peak_ma)
    except MeasureError as error:
        print(f"gomrail.ontime: {error}", file=sys.stderr)
        return 1

    print(f"on_time_us = {duration * 1e6:.6f}")
    print(f"peak_ma = {peak:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
