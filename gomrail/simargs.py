"""Checks the make variables of one bench run and starts it through `signoff sim`."""

import argparse
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/gomrail.toml"
LIMITS = ROOT / "signoff" / "gomrail.limits.toml"
BENCHES = ("hbm", "leak", "wake", "step", "devices")

# A plain number with an optional SPICE scale suffix (10u, 2.5n, 1e-5)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[fpnumk])?", re.IGNORECASE)


class ArgumentError(Exception):
    pass


def corners():
    with open(LIMITS, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]


def command(bench, corner="tt", samples="0", **values):
    """The signoff command for one bench, or ArgumentError naming the bad value."""
    if bench not in BENCHES:
        raise ArgumentError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")
    known = corners()
    for name in corner.split(","):
        if name not in known:
            raise ArgumentError(f"unknown corner {name!r}, expected one of {', '.join(known)}")
    if not re.fullmatch(r"\d+", samples):
        raise ArgumentError(f"SAMPLES={samples!r} is not a whole number")

    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", samples]
    for name, value in values.items():
        if value in (None, ""):
            continue
        for part in value.split(","):
            if not NUMBER.fullmatch(part):
                raise ArgumentError(f"{name.upper()}={value!r} is not a number")
        words += ["--at", f"{name}={value}"]
    return words


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", default="0")
    for name in ("temp", "vdd", "kv", "ramp"):
        parser.add_argument(f"--{name}", default="")
    parser.add_argument("--dry-run", action="store_true", help="print the command only")
    args = parser.parse_args(argv)

    try:
        words = command(args.bench, args.corner or "tt", args.samples or "0",
                        temp=args.temp, vdd=args.vdd, kv=args.kv, ramp=args.ramp)
    except ArgumentError as error:
        print(f"make {args.bench}: {error}; nothing was run", file=sys.stderr)
        return 2
    print(" ".join(words), flush=True)
    if args.dry_run:
        return 0
    os.chdir(ROOT)
    os.execvp(words[0], words)


if __name__ == "__main__":
    sys.exit(main())
