"""Types out the MIM ladder of gomrail_bias between its LADDER markers.

Run `python3 cells/ladder.py` to rewrite the block, or with --check to exit 1 when the cell differs.
"""

import argparse
import pathlib
import sys

CELL = pathlib.Path(__file__).with_name("gomrail_bias.spice")
BEGIN = "* LADDER (typed out by cells/ladder.py, do not edit by hand)"
END = "* END LADDER"

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=30 l=30"  # largest unit the kit's generator draws, 1.82 pF
UNIT_PF = 2.0e-3 * 30.15 * 30.15

# Bottom to top: C, 2C, 2C, C. Top plate (c0) first, bottom plate on the lower node.
SECTIONS = [
    ("v13", "V13", "VSS", 17),
    ("mid", "VMID", "V13", 34),
    ("v23", "V23", "VMID", 34),
    ("top", "VDDH", "V23", 17),
]


def block():
    lines = [BEGIN]
    for name, top, bottom, units in SECTIONS:
        lines.append(f"* {top} to {bottom}, {units} units, {units * UNIT_PF:.1f} pF")
        lines += [f"xc{name}_{index} {top} {bottom} {UNIT}" for index in range(1, units + 1)]
    lines.append(END)
    return "\n".join(lines)


def half_pf():
    """Series capacitance of one half of the ladder, C in series with 2C."""
    low, high = SECTIONS[0][3] * UNIT_PF, SECTIONS[1][3] * UNIT_PF
    return low * high / (low + high)


def rewritten(text):
    head, found, rest = text.partition(BEGIN)
    _, found_end, tail = rest.partition(END)
    if not found or not found_end:
        raise SystemExit(f"{CELL}: the LADDER markers are missing")
    return head + block() + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="exit 1 if the cell's ladder differs")
    args = parser.parse_args()
    text = CELL.read_text()
    new = rewritten(text)
    if args.check:
        if new != text:
            print(f"{CELL}: ladder block differs from cells/ladder.py", file=sys.stderr)
            sys.exit(1)
        return
    CELL.write_text(new)


if __name__ == "__main__":
    main()
