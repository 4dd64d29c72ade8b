"""Types out the MIM ladder of gomrail_bias between its LADDER markers.

Run `python3 cells/ladder.py` to rewrite the block, or with --check to exit 1 when the cell
or the layout script differs.
"""

import argparse
import pathlib
import re
import sys

CELL = pathlib.Path(__file__).with_name("gomrail_bias.spice")
BEGIN = "* LADDER (typed out by cells/ladder.py, do not edit by hand)"
END = "* END LADDER"

# UNIT CAPACITORS
# Both MIM layers have the same area and perimeter cards in the kit's models (camimc
# 2.0 fF/um2, cpmimc 0.19 fF/um, 25 nm shrink), so a met4-met5 unit equals a met3-met4
# unit and the stacked ladder keeps the tap ratios.
WIDTH_UM = 30  # largest unit the kit's generator draws
LENGTH_UM = 30


def lower(width=None, length=None):  # met3 to met4
    return f"sky130_fd_pr__cap_mim_m3_1 w={width or WIDTH_UM:g} l={length or LENGTH_UM:g}"


def upper(width=None, length=None):  # met4 to met5
    return f"sky130_fd_pr__cap_mim_m3_2 w={width or WIDTH_UM:g} l={length or LENGTH_UM:g}"


def unit_pf(width=WIDTH_UM, length=LENGTH_UM):
    width, length = width - 0.025, length - 0.025
    return 2.0e-3 * width * length + 0.19e-3 * 2 * (width + length)


UNIT_PF = unit_pf()

# STACKS
# Each footprint carries one unit of each layer on a shared met4 plate, listed as the
# met3, met4 and met5 nets. Bottom to top the sections are C, 2C, 2C, C.
STACKS = [
    ("low", "VSS", "V13", "VMID"),
    ("middle", "V13", "VMID", "V23"),
    ("high", "VMID", "V23", "VDDH"),
]
FOOTPRINTS = 16  # of each kind, set by the 2 us ramp's device stress

# The hold's lower nfet sees VMID's overshoot through a 2 us ramp at ff_rchigh, and the
# overshoot grows as the ladder shrinks (1.965 V at 16 pairs, 2.212 V at 4, against 1.98 V).
FEWEST_PAIRS = 14  # of 30 x 30 um units, from those figures

# TRIM
# Met3-met4 units from VMID to VSS, in a column of their own with no met5 over them.
# Two 30 x 17 um units balance VMID through the 2 us ramp at ff_rchigh on 3 pairs, but
# they hold VMID low through every slower ramp and at the other corners, which costs
# more device stress than they save, so the ladder carries none.
TRIM = ("VSS", "VMID")  # met3 and met4 nets
TRIM_UNITS = 0
TRIM_WIDTH_UM = 30
TRIM_LENGTH_UM = 18  # 2.19 pF in two units, for 3 pairs of 30 x 14.8 um units

# LAYOUT
# layout/gomrail_bias.tcl draws the ladder from these numbers of its own.
LAYOUT = CELL.parent.parent / "layout" / "gomrail_bias.tcl"
LAYOUT_NUMBERS = {"columns": "FOOTPRINTS", "length": "LENGTH_UM", "trimunits": "TRIM_UNITS",
                  "trimlength": "TRIM_LENGTH_UM"}


def layout_numbers(path=LAYOUT):
    """The ladder's numbers as the layout script sets them."""
    text = path.read_text()
    numbers = {}
    for name, constant in LAYOUT_NUMBERS.items():
        found = re.findall(rf"^set {name} ([0-9.]+)\b", text, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"ladder: {path.name} sets {name} {len(found)} times, not once")
        numbers[constant] = float(found[0])
    return numbers


def layout_differences(path=LAYOUT):
    return [f"{constant} is {globals()[constant]:g} here and {value:g} in {path.name}"
            for constant, value in layout_numbers(path).items() if value != globals()[constant]]


# GATE LOADS
# Cox of the thin oxide from the kit's nfet_01v8 card (toxe 4.148 nm, epsrox 3.9).
COX_PF_UM2 = 3.9 * 8.854e-3 / 4.148
DRIVEN_CELLS = ("gomrail_clamp.spice", "gomrail_driver.spice", "gomrail_detect.spice")
MOS_LINE = re.compile(r"^x\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_01v8\b(.*)$", re.IGNORECASE)


def gate_um2(folder=CELL.parent, taps=("V13", "VMID", "V23")):
    """Gate area on each tap, summed over the MOS lines of the cells that the taps drive."""
    areas = dict.fromkeys(taps, 0.0)
    for name in DRIVEN_CELLS:
        for line in (folder / name).read_text().splitlines():
            match = MOS_LINE.match(line.strip())
            if not match or match.group(1) not in areas:
                continue
            size = dict(re.findall(r"\b([wl])\s*=\s*([0-9.]+)", match.group(2)))
            if set(size) != {"w", "l"}:
                sys.exit(f"ladder: no w and l on {line.strip()!r} in {name}")
            areas[match.group(1)] += float(size["w"]) * float(size["l"])
    for tap, area in areas.items():
        if area == 0:
            sys.exit(f"ladder: no gate on {tap} in {', '.join(DRIVEN_CELLS)}")
    return areas


TAPS = ["VSS", "V13", "VMID", "V23", "VDDH"]


def sections():
    """(upper net, lower net, units) from VSS up, counting both layers."""
    units = {}
    for _, met3, met4, met5 in STACKS:
        for top, bottom in ((met4, met3), (met5, met4)):
            units[(top, bottom)] = units.get((top, bottom), 0) + FOOTPRINTS
    return [(TAPS[index + 1], TAPS[index], units.get((TAPS[index + 1], TAPS[index]), 0))
            for index in range(len(TAPS) - 1)]


def tap_pf(tap):
    """Capacitance from a tap to VDDH and VSS through the ladder, both rails held."""
    index = TAPS.index(tap)
    below = [units * UNIT_PF for _, _, units in sections()[:index]]
    above = [units * UNIT_PF for _, _, units in sections()[index:]]
    return sum(1 / sum(1 / value for value in part) for part in (below, above))


def series_pf():
    """Capacitance of the whole ladder from VDDH to VSS."""
    return 1 / sum(1 / (units * UNIT_PF) for _, _, units in sections())


def trim_pf():
    """Capacitance of the trim from VMID to VSS."""
    return TRIM_UNITS * unit_pf(TRIM_WIDTH_UM, TRIM_LENGTH_UM)


def block():
    lines = [BEGIN]
    for top, bottom, units in sections():
        lines.append(f"* {top} to {bottom}: {units} units, {units * UNIT_PF:.1f} pF")
    for name, met3, met4, met5 in STACKS:
        lines.append(f"* {name} stacks: {met3} on met3, {met4} on met4, {met5} on met5")
        for index in range(1, FOOTPRINTS + 1):
            lines.append(f"xc{name}{index}_lower {met4} {met3} {lower()}")
            lines.append(f"xc{name}{index}_upper {met5} {met4} {upper()}")
    met3, met4 = TRIM
    if TRIM_UNITS:
        lines.append(f"* trim: {met4} to {met3}, {trim_pf():.2f} pF")
    for index in range(1, TRIM_UNITS + 1):
        lines.append(f"xctrim{index} {met4} {met3} {lower(TRIM_WIDTH_UM, TRIM_LENGTH_UM)}")
    lines.append(END)
    return "\n".join(lines)


def rewritten(text):
    head, found, rest = text.partition(BEGIN)
    _, found_end, tail = rest.partition(END)
    if not found or not found_end:
        raise SystemExit(f"{CELL}: the LADDER markers are missing")
    return head + block() + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="exit 1 if the cell or the layout differs")
    args = parser.parse_args()
    text = CELL.read_text()
    new = rewritten(text)
    if args.check:
        differences = layout_differences()
        if new != text:
            differences.append(f"{CELL.name}: ladder block differs from cells/ladder.py")
        if differences:
            print("\n".join(differences), file=sys.stderr)
            sys.exit(1)
        return
    CELL.write_text(new)


if __name__ == "__main__":
    main()
