"""Checks the make variables of one bench run and starts it through `signoff sim`."""

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from gomrail.netlist import spice_number

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/gomrail.toml"
LIMITS = ROOT / "signoff" / "gomrail.limits.toml"
# A corner runs through the first configuration that holds it.
CONFIGS = (CONFIG, "signoff/gomrail_crossings.toml", "signoff/extra/crossings_more.toml")
RESULTS = ROOT / "build" / "signoff"
BENCHES = ("hbm", "leak", "wake", "step", "devices", "noise", "hotplug", "model")
# The I/O pad's benches run only through its own configuration.
PAD_CONFIG = "signoff/gomrail_pad.toml"
PAD_BENCHES = ("pad", "padcap", "padleak", "padmodel")

# ACCEPTED RANGES
# name: lowest, highest, whether the lowest itself is accepted, unit
RANGES = {
    "temp": (0.0, 85.0, True, "C"),  # the specification's temperature range
    "vdd": (3.0, 3.6, True, "V"),  # the specification's supply range
    "kv": (0.0, 4.0, False, "kV"),  # 5 kV stops with 'timestep too small' at ff_rchigh
    "ramp": (0.0, math.inf, False, "s"),
    "path": (1.0, 4.0, True, ""),  # PS, NS, PD, ND
    "est": (0.0, 1.0, True, ""),
    "pads": (1.0, 2.0, True, ""),
    "vpad": (0.0, 3.6, True, "V"),
    "bias": (0.0, 2.0, True, ""),
}
WHOLE = ("path", "est", "pads", "bias")
VARIABLES = {"path": "PADPATH"}  # make's own PATH is the search path


class ArgumentError(Exception):
    pass


def corners():
    with open(LIMITS, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]


def read_config(path, chain=()):
    """Corner and bench names of a configuration, with those of the files it includes."""
    if path in chain:
        raise ArgumentError(f"{path} includes itself")
    try:
        with open(ROOT / path, "rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ArgumentError(f"cannot read {path}: {error}") from None
    names = [corner["name"] for corner in data.get("corner", [])]
    benches = [bench["name"] for bench in data.get("bench", [])]
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more_names, more_benches = read_config(other, chain + (path,))
        names += more_names
        benches += more_benches
    return names, benches


def config_of_corners(corner):
    """The configuration that holds every corner of a list with commas, and its benches."""
    held = {}
    benches = {}
    for config in CONFIGS:
        names, benches[config] = read_config(config)
        for name in names:
            held.setdefault(name, config)
    configs = set()
    for name in corner.split(","):
        if name not in held:
            crossings = [other for other in held if other not in corners()]
            raise ArgumentError(f"unknown corner {name!r}, expected one of {', '.join(corners())}, "
                                f"or a crossing: {', '.join(crossings)}")
        configs.add(held[name])
    if len(configs) > 1:
        raise ArgumentError(f"the corners {corner} are held by {' and '.join(sorted(configs))}; "
                            f"run each configuration's corners on their own")
    config = configs.pop()
    return config, benches[config]


def accepted(name):
    low, high, low_included, unit = RANGES[name]
    if math.isinf(high):
        return f"above {low:g} {unit}".rstrip()
    if low_included:
        return f"{low:g} to {high:g} {unit}".rstrip()
    return f"above {low:g} and at most {high:g} {unit}".rstrip()


def check_value(name, value):
    low, high, low_included, _ = RANGES[name]
    variable = VARIABLES.get(name, name.upper())
    for part in value.split(","):
        number = spice_number(part)
        if number is None:
            raise ArgumentError(f"{variable}={value!r} is not a number")
        if not (low <= number if low_included else low < number) or number > high:
            raise ArgumentError(f"{variable}={part} is outside the accepted range, {accepted(name)}")
        if name in WHOLE and number != int(number):
            raise ArgumentError(f"{variable}={part} is not a whole number, expected {accepted(name)}")


def command(bench, corner="", samples="0", jobs="", **values):
    """The signoff command for one bench, or ArgumentError naming the bad value."""
    if bench not in BENCHES + PAD_BENCHES:
        raise ArgumentError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES + PAD_BENCHES)}")
    # The model bench fits every corner unless one is named.
    if not corner:
        corner = ",".join(corners()) if bench == "model" else "tt"
    if bench in PAD_BENCHES:
        config = PAD_CONFIG
        names, benches = read_config(config)
        unknown = [name for name in corner.split(",") if name not in names]
        if unknown:
            raise ArgumentError(f"unknown corner {unknown[0]!r} for {bench}, expected one of {', '.join(names)}")
    else:
        config, benches = config_of_corners(corner)
    if bench not in benches:
        raise ArgumentError(f"{config}, which holds {corner}, has no bench {bench}")
    if not re.fullmatch(r"\d+", samples):
        raise ArgumentError(f"SAMPLES={samples!r} is not a whole number")
    if jobs and not re.fullmatch(r"[1-9]\d*", jobs):
        raise ArgumentError(f"JOBS={jobs!r} is not a whole number above 0")

    words = ["signoff", "sim", config, bench, "--out", str(results(bench, config).relative_to(ROOT)),
             "--corner", corner, "--samples", samples]
    if jobs:
        words += ["-j", jobs]
    for name, value in values.items():
        if value in (None, ""):
            continue
        check_value(name, value)
        words += ["--at", f"{name}={value}"]
    return words


# LAST GOOD RESULTS

def results(bench, config=CONFIG):
    return RESULTS / f"{pathlib.Path(config).stem}.sim.{bench}"


def measured(folder):
    """True when the run left a table in which every row has a value, met or not."""
    table = pathlib.Path(folder) / "spec" / "table.md"
    if not table.is_file():
        return False
    statuses = [line.rstrip().rstrip("|").rsplit("|", 1)[-1].strip()
                for line in table.read_text(errors="replace").splitlines()[2:] if line.startswith("|")]
    return bool(statuses) and not any(status.startswith("not measured") for status in statuses)


def run_keeping(words, folder):
    """Runs signoff sim and puts the last good results back when the run fails.

    signoff empties its folder on every call, so the last good one is moved aside first.
    A run whose every row has a value is good, whether or not it meets the limits.
    """
    folder = pathlib.Path(folder)
    kept = folder.with_name(folder.name + ".last")
    failed = folder.with_name(folder.name + ".failed")
    shutil.rmtree(kept, ignore_errors=True)
    if folder.exists():
        folder.rename(kept)

    try:
        code = subprocess.run(words, cwd=ROOT).returncode
    except KeyboardInterrupt:
        code = 130
    if code == 0 or measured(folder):
        shutil.rmtree(kept, ignore_errors=True)
        return code

    shutil.rmtree(failed, ignore_errors=True)
    if folder.exists():
        folder.rename(failed)
    message = f"the run failed; its files are in {failed}"
    if kept.exists():
        kept.rename(folder)
        message += f", and {folder} holds the last good run again"
    print(message, file=sys.stderr)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="")
    parser.add_argument("--samples", default="0")
    parser.add_argument("--jobs", default="")
    for name in RANGES:
        parser.add_argument(f"--{name}", default="")
    parser.add_argument("--check", action="store_true", help="check the values and run nothing")
    parser.add_argument("--dry-run", action="store_true", help="print the command only")
    args = parser.parse_args(argv)

    try:
        words = command(args.bench, args.corner, args.samples or "0", args.jobs,
                        **{name: getattr(args, name) for name in RANGES})
    except ArgumentError as error:
        print(f"make {args.bench}: {error}; nothing was run", file=sys.stderr)
        return 2
    if args.check:
        return 0
    print(" ".join(words), flush=True)
    if args.dry_run:
        return 0
    return run_keeping(words, ROOT / words[words.index("--out") + 1])


if __name__ == "__main__":
    sys.exit(main())
