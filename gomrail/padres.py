import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass

from gomrail import MeasureError
from gomrail.netlist import pdk_root

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "gomrail_pad.tcl"

GEOMETRY = ("ddn_stripes", "ddn_length", "ddn_width", "dup_stripes", "dup_length", "dup_width", "spacing", "bar",
            "contact_pitch", "strap_width", "strap_gap", "bus_width", "via_band")
SET_LINE = re.compile(r"^\s*set\s+(\w+)\s+(\S+)")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.IGNORECASE)

# KIT FIGURES
# Sheet resistances (Ohm/sq) and contact resistances (Ohm a cut) of the extraction section
# of the kit's Magic technology file.
SHEET = {"nwell": 950.0, "substrate": 4400.0, "ndiff": 120.0, "pdiff": 197.0, "li": 12.8,
         "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CONTACT = {"licon_n": 185.0, "licon_p": 585.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}
CUT = {"via1": (0.15, 0.17, 0.055), "via2": (0.2, 0.2, 0.065), "via3": (0.2, 0.2, 0.065)}  # um, cut, space, border
LICON = 0.17  # um
DIFF_BORDER = 0.06  # um, diffusion around a licon
BAR_METAL = 0.23  # um, the li and met1 painted over each bar

RAIL = 4.26  # V, worst unpowered 2 kV HBM peak of the rail (ss_rclow, 85 C)
CURRENT = 1.3  # A, 2 kV HBM peak
BIAS = 1.65  # V, reverse bias of the capacitance figure
LIMIT = 6.0  # V, PS and ND
TEMPS = (0, 85)  # C, for the card's junction drop


@dataclass(frozen=True)
class Diode:
    name: str
    card: str
    well: str
    stripe_diffusion: str
    stripe_contact: str
    bar_contact: str
    cj: float  # fF/um2 at tt
    mj: float
    pb: float  # V
    cjsw: float  # fF/um at tt
    mjsw: float
    php: float  # V


# Junction figures of the two cards at tt, where sw_psd_nw_cj is 7.408e-4 and sw_nsd_pw_cj 1.35e-3.
DDN = Diode("DDN", "sky130_fd_pr__diode_pw2nd_05v5", "substrate", "ndiff", "licon_n", "licon_p",
            1.35, 0.44, 0.729, 0.036001, 0.0009, 0.2)
DUP = Diode("DUP", "sky130_fd_pr__diode_pd2nw_05v5", "nwell", "pdiff", "licon_p", "licon_n",
            0.7408, 0.34629, 0.6587, 0.0988 * 7.408e-4 / 7.3802e-4, 0.29781, 0.7418)


# GEOMETRY

def read_geometry(path=LAYOUT):
    """The numeric `set` lines of the layout script that the estimate needs."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = SET_LINE.match(line)
        if match and match.group(1) in GEOMETRY:
            name, value = match.groups()
            if name in found:
                raise MeasureError(f"{path}: {name} is set twice")
            if not NUMBER.match(value) or float(value) <= 0:
                raise MeasureError(f"{path}: set {name} {value} is not a positive number")
            found[name] = float(value)
    missing = [name for name in GEOMETRY if name not in found]
    if missing:
        raise MeasureError(f"{path}: no set line for {', '.join(missing)}")
    for name in ("ddn_stripes", "dup_stripes"):
        if found[name] != int(found[name]):
            raise MeasureError(f"{path}: {name} {found[name]} is not a whole number")
    return found


def pitch(geometry, width):
    return width + 2 * geometry["spacing"] + geometry["bar"]


def columns(geometry, width):
    """Licon columns that the generator fits across a stripe."""
    spare = width - 2 * DIFF_BORDER - LICON
    if spare < 0:
        raise MeasureError(f"a {width} um stripe holds no licon")
    return int(spare / geometry["contact_pitch"] + 1e-9) + 1


def cuts(kind, width, height):
    """Cuts that fit in a via area."""
    cut, space, border = CUT[kind]
    along = lambda side: max(1, int((side - 2 * border - cut) / (cut + space) + 1e-9) + 1)
    return along(width) * along(height)


def straps(geometry, length):
    """Straps over a diode of the given stripe length: (on the stripes' net, on the bars' net)."""
    count = int((length + geometry["strap_gap"]) / (geometry["strap_width"] + geometry["strap_gap"]))
    return (count + 1) // 2, count // 2


# RESISTANCE

def resistance(diode, geometry, stripes=None):
    """Terms (Ohm) of one diode's on-resistance, from the pad's bus to the other pin's bus."""
    prefix = diode.name.lower()
    count = int(stripes if stripes is not None else geometry[f"{prefix}_stripes"])
    length = geometry[f"{prefix}_length"]
    width = geometry[f"{prefix}_width"]
    bars = count + 1
    contacts = int(length / geometry["contact_pitch"])
    across = columns(geometry, width)
    on_stripes, on_bars = straps(geometry, length)
    if on_stripes < 1 or on_bars < 1:
        raise MeasureError(f"{diode.name}: a {length} um stripe holds fewer than two straps")
    band = geometry["via_band"] - 0.2
    core = count * pitch(geometry, width) + geometry["bar"]
    stripe_metal = width - 0.06
    squares = 1 / (1 / SHEET["met2"] + 1 / SHEET["met3"] + 1 / SHEET["met4"])
    segment = 2 * (geometry["strap_width"] + geometry["strap_gap"])
    via2_cuts = cuts("via2", core, geometry["strap_width"] - geometry["via_band"] - 0.2)
    via3_cuts = cuts("via3", core, band)
    height = length + 2.0
    terms = {
        # two edges a stripe, under the trench to the bars on either side
        "well": SHEET[diode.well] * geometry["spacing"] / (2 * count * length),
        "stripe diffusion": SHEET[diode.stripe_diffusion] * (width - LICON * across) / 2 / (2 * count * length),
        "stripe licon": CONTACT[diode.stripe_contact] / (count * across * contacts),
        "bar licon": CONTACT[diode.bar_contact] / (bars * contacts),
        "li": SHEET["li"] * geometry["contact_pitch"] / 2 * (1 / (width - 0.12) / count + 1 / BAR_METAL / bars) / contacts,
        "mcon": CONTACT["mcon"] * (1 / (count * across) + 1 / bars) / contacts,
        "met1": SHEET["met1"] * segment / 12 * (1 / (stripe_metal * count * on_stripes)
                                                + 1 / (BAR_METAL * bars * on_bars)),
        "via1": CONTACT["via1"] * (1 / (count * on_stripes * cuts("via1", stripe_metal, band))
                                   + 1 / (bars * on_bars * cuts("via1", 0.26, band))),
        # met2, met3 and met4 in parallel, picking up current along the third of their length
        "straps": (squares * (core / 3 + 1.0 + geometry["strap_gap"]) / geometry["strap_width"]
                   + CONTACT["via2"] / via2_cuts + CONTACT["via3"] / via3_cuts) * (1 / on_stripes + 1 / on_bars),
        "buses": squares * geometry["bus_width"] / 2 / height * 2,
    }
    return terms


def junction(diode, geometry, stripes=None):
    """Area (um2) and perimeter (um) of the stripes, as the extraction reports them."""
    prefix = diode.name.lower()
    count = int(stripes if stripes is not None else geometry[f"{prefix}_stripes"])
    width = geometry[f"{prefix}_width"]
    length = geometry[f"{prefix}_length"]
    return count * width * length, count * 2 * (width + length)


def capacitance(diode, area, perimeter, bias=BIAS):
    """Junction capacitance (fF) at a reverse bias, from the card's figures at tt."""
    if area <= 0 or perimeter <= 0 or bias < 0:
        raise MeasureError(f"{diode.name}: no capacitance for area {area}, perimeter {perimeter}, bias {bias}")
    return (diode.cj * area / (1 + bias / diode.pb) ** diode.mj
            + diode.cjsw * perimeter / (1 + bias / diode.php) ** diode.mjsw)


# JUNCTION DROP

def drops(sizes, current=CURRENT, temps=TEMPS):
    """The card's forward drop (V) at a current, with rs_int=0, for each (diode, area, perimeter).

    One ngspice run at tt gives every size at each temperature, and the larger drop is kept.
    """
    library = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = ["* junction drops of the pad diodes", f".lib {library} tt"]
    for index, (diode, area, perimeter) in enumerate(sizes):
        lines.append(f"i{index} 0 a{index} {current}")
        lines.append(f"x{index} a{index} 0 {diode.card} area={area:.6g} perim={perimeter:.6g} rs_int=0")
    lines += [".control", "set num_threads=1"]
    for temp in temps:
        lines += [f"set temp={temp}", "op", f"echo temp {temp}"]
        lines += [f"print v(a{index})" for index in range(len(sizes))]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "drops.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                    timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"ngspice did not run: {error}") from None
    return parse_drops(result.stdout + result.stderr, len(sizes), temps)


def parse_drops(text, count, temps=TEMPS):
    """The largest drop of each size over the temperatures, from ngspice's printout."""
    if re.search(r"error|fatal|singular|timestep too small", text, re.IGNORECASE):
        raise MeasureError("ngspice reported an error on the junction drops")
    found = {}
    temp = None
    for line in text.splitlines():
        match = re.match(r"^temp (\S+)$", line.strip())
        if match:
            temp = float(match.group(1))
            continue
        match = re.match(r"^v\(a(\d+)\)\s*=\s*(\S+)$", line.strip())
        if match and temp is not None:
            found[(temp, int(match.group(1)))] = float(match.group(2))
    worst = []
    for index in range(count):
        values = [found.get((float(temp), index)) for temp in temps]
        if any(value is None for value in values):
            raise MeasureError(f"no junction drop for size {index} at every temperature")
        if not all(0.3 < value < 2.0 for value in values):
            raise MeasureError(f"junction drop of size {index} out of range: {values}")
        worst.append(max(values))
    return worst


# REPORTS

def details(geometry):
    lines = []
    for diode in (DDN, DUP):
        terms = resistance(diode, geometry)
        area, perimeter = junction(diode, geometry)
        lines.append(f"{diode.name}: {int(geometry[diode.name.lower() + '_stripes'])} stripes of "
                     f"{geometry[diode.name.lower() + '_width']} x {geometry[diode.name.lower() + '_length']} um, "
                     f"area={area:.6g} perim={perimeter:.6g}")
        for name, value in terms.items():
            lines.append(f"  {name:18s} {value * 1000:8.1f} mOhm")
        lines.append(f"  {'total':18s} {sum(terms.values()) * 1000:8.1f} mOhm")
        lines.append(f"  capacitance at {BIAS} V, tt: {capacitance(diode, area, perimeter):.1f} fF")
    return "\n".join(lines)


def table(geometry, fractions=(1.0, 0.75, 0.5, 0.25, 0.2)):
    rows = []
    for fraction in fractions:
        counts = {diode: max(1, round(fraction * geometry[diode.name.lower() + "_stripes"])) for diode in (DDN, DUP)}
        rows.append(counts)
    sizes = [(diode, *junction(diode, geometry, counts[diode])) for counts in rows for diode in (DDN, DUP)]
    worst = iter(drops(sizes))
    out = [f"| DDN stripes | DDN (Ohm) | ND (V) | DDN (fF) | DUP stripes | DUP (Ohm) | PS (V) | DUP (fF) | Pad (pF) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for counts in rows:
        cells = []
        total = 0.0
        for diode in (DDN, DUP):
            ohms = sum(resistance(diode, geometry, counts[diode]).values())
            farads = capacitance(diode, *junction(diode, geometry, counts[diode]))
            total += farads
            peak = RAIL + next(worst) + CURRENT * ohms
            cells += [f"{counts[diode]}", f"{ohms:.3f}", f"{peak:.2f}", f"{farads:.0f}"]
        out.append("| " + " | ".join(cells) + f" | {total / 1000:.2f} |")
    return "\n".join(out)


def series_parameters(geometry, layout=LAYOUT):
    """The bench's .param line of the two estimates, in Ohm."""
    ohms = {diode: sum(resistance(diode, geometry).values()) for diode in (DDN, DUP)}
    return (f"* Generated by python -m gomrail.padres --spice from {pathlib.Path(layout).name}; do not edit\n"
            f".param r_dup={ohms[DUP]:.4f} r_ddn={ohms[DDN]:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="On-resistance and capacitance of the pad diodes, "
                                                 "estimated from the drawn stripes")
    parser.add_argument("--layout", type=pathlib.Path, default=LAYOUT)
    parser.add_argument("--table", action="store_true", help="stripe count against PS, ND and capacitance")
    parser.add_argument("--spice", type=pathlib.Path, help="write the estimates as the pad bench's parameters")
    options = parser.parse_args(argv)
    try:
        geometry = read_geometry(options.layout)
        if options.spice:
            options.spice.parent.mkdir(parents=True, exist_ok=True)
            options.spice.write_text(series_parameters(geometry, options.layout))
        else:
            print(table(geometry) if options.table else details(geometry))
    except MeasureError as error:
        print(f"padres: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
