"""Writes doc/datasheet.md and its plots from the last sign-off and model runs (`make datasheet`)."""
import argparse
import csv
import json
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from gomrail import MeasureError, blocks, padres

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CLAMP_UM2 = 15000
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
DECK_PARAM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^}]*\}|\S+)")
GATE_WORST = re.compile(r"^worst gate stress: (\S+) (gate-\w+) ([-+0-9.eE]+) V at (.+?) \((.*)\)\s*$")


class Missing(Exception):
    pass


# READERS
def existing(path, hint):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Missing(f"{path}: {hint}")
    return path


def run_figures(path):
    """Every `name = number` line of a run's log, the last value of each name."""
    path = existing(path, "no such run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise Missing(f"{path}: no figure in the log")
    return figures


def table_rows(path):
    """The rows of signoff's spec/table.md, as dicts keyed by its header."""
    path = existing(path, "no table; run `make signoff` first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise Missing(f"{path}: the table has no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:5] != ["Row", "Limit", "Worst", "Unit", "Where"] or "Status" not in header:
        raise Missing(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise Missing(f"{path}: a row has {len(cells)} cells, the header {len(header)}: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def config_specs(config):
    """The [[spec]] entries of a configuration and the files it includes, in order."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    specs = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        specs += config_specs(ROOT / name)
    return specs + data.get("spec", [])


def netlists(values_csv):
    """Row name to the set of netlists (schematic, extracted) that its values came from."""
    path = existing(values_csv, "no values; run `make signoff` first")
    used = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") is None or record.get("netlist") is None:
                raise Missing(f"{path}: a line lacks its row or netlist column")
            used.setdefault(record["row"], set()).add(record["netlist"])
    return used


def report(name):
    path = existing(ROOT / "build/signoff" / name / "report.json", "no report; run `make signoff` first")
    data = json.loads(path.read_text())
    if data.get("verdict") in (None, "PARTIAL"):
        raise Missing(f"{path}: verdict {data.get('verdict')}, not a whole run")
    return data


def wrdata(path, vectors=4):
    """Time and one column a vector of the hbm bench's wrdata file (pad, discharge, DRV, supply)."""
    path = existing(path, "no waveform")
    try:
        times, values = blocks.read_wrdata(path, vectors)
    except blocks.SimulationError as error:
        raise Missing(str(error)) from None
    return times, np.column_stack(values)


def deck_params(path):
    """Every name = value of a deck's .param lines, values as written."""
    path = existing(path, "no such deck")
    params = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in DECK_PARAM.findall(line):
                params[name] = value
    if not params:
        raise Missing(f"{path}: no .param line")
    return params


def include_lines(path):
    """The files that a netlist's .include lines name, in order."""
    path = existing(path, "no such netlist")
    found = [line.split()[1] for line in path.read_text().splitlines()
             if line.lower().startswith(".include") and len(line.split()) > 1]
    if not found:
        raise Missing(f"{path}: no .include line")
    return found


# RUNS
def place(where):
    """Corner and settings of a run as values.csv names it, "tt powered=1 temp=0"."""
    corner, *settings = where.split() or [""]
    if not corner or "=" in corner:
        raise Missing(f"no corner in the run '{where}'")
    params = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or not name or not value:
            raise Missing(f"run '{where}': '{setting}' is not name=value")
        params[name] = value
    return corner, params


def run_folder(bench_folder, where):
    """A run's own folder, named by signoff after its corner and settings joined by underscores."""
    corner, params = place(where)
    name = "_".join([corner] + [f"{key}_{value}" for key, value in params.items()])
    folder = pathlib.Path(bench_folder) / name
    if not folder.is_dir():
        raise Missing(f"{folder}: no folder for the run '{where}'")
    return folder


def row_values(values_csv, row):
    """Every (where, value) of one row in values.csv."""
    path = existing(values_csv, "no values; run `make signoff` first")
    found = []
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row:
                continue
            try:
                found.append((record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError):
                raise Missing(f"{path}: {row} at {record.get('where')} has no number") from None
    if not found:
        raise Missing(f"{path}: no value of the row {row}")
    return found


def worst_by_corner(records):
    """The largest value at each corner, with the run it came from."""
    worst = {}
    for where, value in records:
        corner, _ = place(where)
        if corner not in worst or value > worst[corner][1]:
            worst[corner] = (where, value)
    return worst


def gate_worst(post_log):
    """Device, pair, time and nets of the oxide measurement's worst, or None when the log names none."""
    path = existing(post_log, "no post log")
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("worst gate stress:"):
            continue
        match = GATE_WORST.match(line)
        if not match:
            raise Missing(f"{path}: cannot read '{line}'")
        return dict(zip(("device", "pair", "volts", "time", "nets"), match.groups()))
    return None


# LAYOUT
# Magic's commands are replaced by recorders, so the macro's own script computes
# every box and the pins come out exactly as it draws them.
PIN_READER = r"""
set labels {}
set current {0 0 0 0}
proc micron {value} {
    if {[regexp {^(-?[0-9.]+)um$} $value -> number]} { return $number }
    if {[string is double -strict $value] && $value == 0} { return 0 }
    error "box value $value is not in um"
}
proc box {what args} {
    global current
    if {$what ne "values"} { error "box $what is not read" }
    set current [lmap value $args {micron $value}]
}
proc label {name position layer} {
    global labels current
    lappend labels [list $name $layer {*}$current 0]
}
proc port {what} {
    global labels
    lset labels end end 1
}
foreach command {gds load paint getcell identify select quit flatten move} {
    proc $command {args} {}
}
namespace eval magic {
    proc gencell_makecell {args} {}
}
"""
LAYERS = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}


def layout_labels(script):
    """Name, layer, box (um) and port flag of every label that a Magic layout script places."""
    script = existing(script, "no layout script")
    # tclsh reports an error in a script on stdin and carries on, so the whole run is caught here.
    body = PIN_READER + f"source {{{script}}}\nforeach entry $labels {{ puts $entry }}\n"
    text = f"if {{[catch {{{body}}} message]}} {{\n    puts stderr $message\n    exit 1\n}}\n"
    try:
        done = subprocess.run(["tclsh"], input=text, cwd=ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Missing(f"{script}: tclsh did not run: {error}") from None
    if done.returncode != 0:
        reason = done.stderr.strip().splitlines()
        raise Missing(f"{script}: {reason[0] if reason else 'tclsh failed'}")
    labels = []
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) != 7:
            raise Missing(f"{script}: cannot read the label '{line}'")
        name, layer, *box, port = fields
        labels.append({"name": name, "layer": LAYERS.get(layer, layer),
                       "box": tuple(float(value) for value in box), "port": port == "1"})
    return labels


def layout_pins(script):
    pins = [label for label in layout_labels(script) if label["port"]]
    if not pins:
        raise Missing(f"{script}: no label is made a port")
    return pins


def outline(gds, cell, area_um2):
    """Bounding box (um) of a cell in its GDS, which must agree with the area that signoff measured."""
    gds = existing(gds, "no GDS; run `make layout`")
    try:
        import klayout.db
    except ImportError as error:
        raise Missing(f"{gds}: no KLayout module to read it with: {error}") from None
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Missing(f"{gds}: {error}") from None
    if not layout.has_cell(cell):
        raise Missing(f"{gds}: no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise Missing(f"{gds}: {cell} is empty")
    if abs(box.width() * box.height() - area_um2) > 1e-4 * area_um2:
        raise Missing(f"{gds}: {cell} is {box.width():g} x {box.height():g} um, not the {area_um2:g} um2 "
                      f"of the sign-off run, so one of them is out of date")
    return box.left, box.bottom, box.right, box.top


# ROWS
def netlist_source(row, used, drawn):
    """Which netlists a row's values were simulated on. signoff calls the netlists that a
    configuration gives "configured", which are the extractions when every cell of it is drawn,
    and a drawn block's own extraction "layout"."""
    kinds = {"extracted" if kind == "layout" or (kind == "configured" and drawn) else kind
             for kind in used.get(row, set())}
    if not kinds:
        return "not run"
    if kinds == {"extracted"}:
        return "extracted layout"
    if kinds == {"schematic"}:
        return "schematic"
    return "schematic and extracted layout"


def source(row, figure, used, drawn):
    if figure.startswith(("model.", "padmodel.")):
        return "model"
    return netlist_source(row, used, drawn)


def all_drawn(config):
    cells = tomllib.loads(pathlib.Path(config).read_text()).get("cell", [])
    return bool(cells) and all(cell.get("layout") and cell.get("extracted") for cell in cells)


def spec_table(name):
    """Markdown rows for one configuration: row, limit, worst, where and source."""
    specs = config_specs(ROOT / "signoff" / f"{name}.toml")
    by_about = {spec.get("about", spec["name"]): spec for spec in specs}
    used = netlists(ROOT / "build/signoff" / name / "spec/values.csv")
    drawn = all_drawn(ROOT / "signoff" / f"{name}.toml")
    lines = ["| Row | Limit | Worst | Unit | Corner | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in table_rows(ROOT / "build/signoff" / name / "spec/table.md"):
        spec = by_about.get(row["Row"])
        if spec is None:
            raise Missing(f"{name}: table row '{row['Row']}' matches no [[spec]] about")
        kind = source(spec["name"], spec["figure"], used, drawn)
        label = f"{row['Row']} ({spec['name']})"
        lines.append(f"| {label} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} | {kind} | {row['Status']} |")
    return lines


def area_table(configs):
    """Cell areas from the whole sign-off runs of the drawn configurations."""
    lines = ["| Cell | Area (um2) | Against the kit clamp's 15,000 um2 | Run |", "|---|---|---|---|"]
    for name, cell in configs:
        figures = report(name)["figures"]
        key = f"{cell}.area_um2"
        if key not in figures:
            raise Missing(f"build/signoff/{name}/report.json: no {key}")
        area = float(figures[key])
        lines.append(f"| {cell} | {area:,.0f} | {area / KIT_CLAMP_UM2:.2f} x | `signoff run signoff/{name}.toml` |")
    return lines


# MODEL TABLES
def read_csv(path, numeric, optional=()):
    """Rows of a model sweep; an empty optional column (a rail over the model's table) reads as None."""
    path = existing(path, "no model sweep; run `make datasheet`, which writes it")
    with path.open(newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise Missing(f"{path}: the sweep is empty")
    for record in records:
        for key in numeric:
            try:
                record[key] = float(record[key])
            except (KeyError, TypeError, ValueError):
                raise Missing(f"{path}: column {key} missing or not a number") from None
        for key in optional:
            if key not in record:
                raise Missing(f"{path}: no column {key}")
            if record[key] in ("", None):
                record[key] = None
                continue
            try:
                record[key] = float(record[key])
            except ValueError:
                raise Missing(f"{path}: column {key} is not a number: {record[key]}") from None
    return records


def by_corner(records):
    corners = {}
    for record in records:
        corners.setdefault(record["corner"], []).append(record)
    return corners


def model_parameters(folder):
    folder = pathlib.Path(folder)
    found = {path.stem: json.loads(path.read_text()) for path in sorted(folder.glob("*.json"))}
    if not found:
        raise Missing(f"{folder}: no model parameters; the model bench writes them")
    return found


# PLOTS
PLOT_CORNERS = ("tt", "ss_rclow", "ff_rchigh")
PLOT_SIZE = (6.4, 4.0)  # inches at 100 dpi
WAVE_SIZE = (9.6, 4.0)
TURN_ON_NS = 3.0  # the left panel of a waveform, long enough for the turn-on spike
LIMIT_STYLE = {"color": "r", "linewidth": 1.0}

# One colour, line style and marker per corner in every plot, so corners stay apart
# where their curves lie on top of each other.
CORNER_STYLES = {
    "tt": ("C0", "-", "o"),
    "ss": ("C1", "--", "s"),
    "ff": ("C2", "-.", "^"),
    "ff_rchigh": ("C3", ":", "D"),
    "ss_rclow": ("C4", (0, (6, 2, 1, 2, 1, 2)), "v"),
}
SPARE_STYLES = [("C5", (0, (1, 1)), "P"), ("C6", (0, (8, 2)), "X"), ("C7", (0, (3, 1, 1, 1)), "*")]


def corner_style(corner):
    if corner in CORNER_STYLES:
        return CORNER_STYLES[corner]
    index = sum(map(ord, corner)) % len(SPARE_STYLES)
    return SPARE_STYLES[index]


def line_style(corner):
    """Markers are staggered along the line by corner, so curves that coincide still show each mark."""
    color, dashes, marker = corner_style(corner)
    order = list(CORNER_STYLES).index(corner) if corner in CORNER_STYLES else len(CORNER_STYLES)
    return {"color": color, "linestyle": dashes, "marker": marker, "markevery": (0.02 * order, 0.1), "markersize": 4}


def point_style(corner):
    color, _, marker = corner_style(corner)
    return {"color": color, "linestyle": "none", "marker": marker, "markersize": 7,
            "markerfacecolor": "none", "markeredgewidth": 1.5}


def figure(size=PLOT_SIZE, panels=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    plot, axes = pyplot.subplots(1, panels, figsize=size, dpi=100, squeeze=False)
    for each in axes[0]:
        each.grid(True, alpha=0.3)
    return pyplot, plot, axes[0] if panels > 1 else axes[0][0]


def save(pyplot, plot, path):
    plot.tight_layout()
    plot.savefig(path)
    pyplot.close(plot)


def limit_of(specs, row, bound="max"):
    """A row's limit from the configuration, so that a plot's limit line follows the row."""
    for spec in specs:
        if spec.get("name") == row:
            if bound not in spec:
                raise Missing(f"row {row} has no {bound}")
            return float(spec[bound])
    raise Missing(f"no row {row} in the configuration")


def tlp_curve(folder, pulses=10):
    figures = run_figures(pathlib.Path(folder) / "post.log")
    try:
        current = [figures[f"i_{k}_a"] for k in range(1, pulses + 1)]
        voltage = [figures[f"v_{k}_v"] for k in range(1, pulses + 1)]
    except KeyError as error:
        raise Missing(f"{folder}: no TLP figure {error}") from None
    return np.array(current), np.array(voltage)


def plot_tlp(runs, limits, out):
    pyplot, plot, axes = figure()
    for corner in PLOT_CORNERS:
        current, voltage = tlp_curve(runs / "tlp" / corner)
        style = line_style(corner) | {"markevery": 1}
        axes.plot(voltage, current, label=corner, **style)
    axes.axhline(limits["hbm_current_a"], linestyle="--", color="0.4", linewidth=1.0,
                 label=f"{limits['hbm_current_a']:g} A, peak of the 2 kV HBM")
    axes.axvline(limits["tlp_clamp_v"], linestyle=":", label=f"{limits['tlp_clamp_v']:g} V, limit at {limits['hbm_current_a']:g} A",
                 **LIMIT_STYLE)
    axes.set_xlabel("pad voltage, 70 to 90% of the pulse (V)")
    axes.set_ylabel("clamp current (A)")
    axes.set_title("TLP, 100 ns pulses, 10 ns rise")
    axes.legend(fontsize=8)
    save(pyplot, plot, out)


def plot_hbm_wave(wave, limits, title, out, powered=False):
    """Pad, DRV and currents, the turn-on on the left and the whole discharge on the right."""
    times, columns = wrdata(wave)
    nanoseconds = times * 1e9
    pyplot, plot, panels = figure(WAVE_SIZE, 2)
    for axes, span in zip(panels, ((0.0, TURN_ON_NS), (0.0, nanoseconds[-1]))):
        axes.plot(nanoseconds, columns[:, 0], color="C0", label="pad")
        axes.plot(nanoseconds, columns[:, 2], color="C2", linestyle="-.", label="DRV, gate of ML")
        axes.axhline(limits["peak_v"], linestyle=":", label=f"{limits['peak_v']:g} V, rail limit", **LIMIT_STYLE)
        if not powered:
            axes.axhline(limits["pad_budget_v"], linestyle="--", label=f"{limits['pad_budget_v']:g} V, pad budget",
                         **LIMIT_STYLE)
        axes.axhline(limits["gate_v"], color="m", linestyle=":", linewidth=1.0,
                     label=f"{limits['gate_v']:g} V, gate target")
        axes.set_xlim(*span)
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("pad and DRV voltage (V)")
        current = axes.twinx()
        current.plot(nanoseconds, columns[:, 1], "k--", label="discharge current")
        if powered:
            current.plot(nanoseconds, columns[:, 3], color="C1", linestyle=(0, (1, 1)), label="supply network current")
        current.axhline(limits["hbm_current_a"], color="0.4", linestyle=(0, (4, 4)), linewidth=1.0,
                        label=f"{limits['hbm_current_a']:g} A, 2 kV peak")
        current.set_ylabel("current (A)")
        current.set_ylim(min(0.0, float(np.min(columns[:, 3:] if powered else columns[:, 1]))) - 0.05,
                         1.6 * limits["hbm_current_a"])
    panels[0].set_title(f"turn-on, first {TURN_ON_NS:g} ns")
    panels[1].set_title("whole discharge")
    lines = panels[1].get_lines() + current.get_lines()
    plot.legend(lines, [line.get_label() for line in lines], loc="lower center", ncol=4, fontsize=7)
    plot.suptitle(title, fontsize=10)
    plot.tight_layout(rect=(0, 0.1, 1, 1))
    plot.savefig(out)
    pyplot.close(plot)


def plot_hbm_levels(records, parameters, limits, out):
    pyplot, plot, axes = figure()
    for corner, rows in sorted(by_corner(records).items()):
        held = [row for row in rows if row["model_peak_v"] is not None]
        axes.plot([row["kv"] for row in held], [row["model_peak_v"] for row in held], label=f"{corner} model",
                  **line_style(corner))
        points = {float(kv): value for kv, value in parameters[corner].get("transistor_peak_v", {}).items()}
        if points:
            axes.plot(list(points), list(points.values()), label=f"{corner} transistors", **point_style(corner))
    axes.axhline(limits["peak_v"], linestyle=":", label=f"{limits['peak_v']:g} V, limit at 2 kV", **LIMIT_STYLE)
    axes.set_xlabel("HBM level (kV)")
    axes.set_ylabel("peak pad voltage (V)")
    axes.set_title("HBM peak against level (lines model, open marks transistors)")
    axes.legend(fontsize=7, ncol=2)
    save(pyplot, plot, out)


def plot_leakage(records, parameters, limits, out):
    pyplot, plot, axes = figure(WAVE_SIZE)
    for corner, rows in sorted(by_corner(records).items()):
        axes.semilogy([row["temp_c"] for row in rows], [row["leak_ua"] for row in rows], label=f"{corner} model",
                      **line_style(corner))
        leak = parameters[corner].get("leak", {})
        if leak.get("temps_c"):
            axes.semilogy(leak["temps_c"], np.array(leak["current_a"]) * 1e6, label=f"{corner} transistors",
                          **point_style(corner))
    # Each standby limit holds at one temperature, so it is drawn only around it.
    for temp, value, where in ((27, limits["standby_typ_ua"], "tt, 27 C"), (85, limits["standby_hot_ua"], "ff, 85 C")):
        axes.hlines(value, temp - 8, temp + 8, linestyles=":", label=f"{value:g} uA, limit at {where}", **LIMIT_STYLE)
    low, _ = axes.get_ylim()
    axes.set_ylim(low, 4 * max(limits["standby_typ_ua"], limits["standby_hot_ua"]))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("standby current (uA)")
    axes.set_title("Standby current (lines model, open marks transistors)")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(pyplot, plot, out)


def ramp_points(values_csv):
    """Transistor clamp currents of the 10 us and 5 us ramp rows, corner to [(ramp_us, mA)]."""
    path = existing(values_csv, "no values; run `make signoff` first")
    rows = {"wake_clamp_current": 10.0, "ramp5_clamp_current": 5.0}
    points = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            ramp = rows.get(record.get("row"))
            where = (record.get("where") or "").split()
            if ramp is None or not where or ("pwell=0" not in where and ramp != 10.0):
                continue
            try:
                points.setdefault(where[0], []).append((ramp, float(record["value"])))
            except (KeyError, TypeError, ValueError):
                raise Missing(f"{path}: {record.get('row')} at {record.get('where')} has no number") from None
    if not points:
        raise Missing(f"{path}: no ramp row")
    return points


def plot_ramp(records, points, limits, out):
    pyplot, plot, axes = figure()
    for corner, rows in sorted(by_corner(records).items()):
        axes.loglog([row["ramp_us"] for row in rows], [max(row["rail_ma"], 1e-6) for row in rows],
                    label=f"{corner} model", **line_style(corner))
        if points.get(corner):
            ramps, currents = zip(*sorted(points[corner]))
            axes.loglog(ramps, currents, label=f"{corner} transistors", **point_style(corner))
    axes.axhline(limits["ramp_ma"], linestyle=":", label=f"{limits['ramp_ma']:g} mA, limit", **LIMIT_STYLE)
    axes.set_xlabel("supply ramp, 0 V to the supply (us)")
    axes.set_ylabel("peak rail current (mA)")
    axes.set_title("Clamp current on a supply ramp (lines model, open marks transistors)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    save(pyplot, plot, out)


# DOCUMENT
INTRO = """Gomrail is a power-rail ESD clamp for the 3.3 V I/O supply of a SKY130 chip, built only from
1.8 V thin-oxide devices. Every MOS device sits in a stack, so that no gate oxide or channel holds more
than 1.98 V at DC or during the supply ramp, on a steady supply. Supply ripple is not covered. On the noise
bench's 3.0 to 3.6 V square, VMID drifts down while the ripple lasts, and MU's gate oxide and drain-source
then exceed 1.98 V at the typical and hot corners (failing), though the clamp stays off. An RC detector
drives a stacked inverter, which turns on a
cascoded pair of wide nfets from VDDH to VSS for about a microsecond after a fast edge. A diode string
and a MIM ladder hold the stack's taps at thirds of the rail."""

PINS = [
    "| Pin | Kind | Description |",
    "|---|---|---|",
    "| VDDH | supply | protected rail, 3.0 to 3.6 V |",
    "| VSS | ground | return of the discharge |",
]

DRAWN = [("gomrail_macro", "gomrail"), ("gomrail_bias", "gomrail_bias"), ("gomrail_clamp", "gomrail_clamp"),
         ("gomrail_detect", "gomrail_detect"), ("gomrail_driver", "gomrail_driver")]
PAD_PATHS = (
    ("PS", "pad_ps_peak", "pad_ps_peak_card", "PAD positive to VSS", "DUP, the VDDH bus, the rail clamp"),
    ("NS", "pad_ns_peak", "pad_ns_peak_card", "PAD negative to VSS", "DDN"),
    ("PD", "pad_pd_peak", "pad_pd_peak_card", "PAD positive to VDDH", "DUP"),
    ("ND", "pad_nd_peak", "pad_nd_peak_card", "PAD negative to VDDH", "the rail clamp, DDN"),
)
PAD_BIAS = {"0": "0 V", "1": "VDDH (3.6 V)", "2": "VDDH + 0.3 V (3.3 V on a 3.0 V rail)"}
PLOTS = {
    "tlp": "datasheet_tlp.png",
    "hbm_wave": "datasheet_hbm.png",
    "powered_wave": "datasheet_hbm_powered.png",
    "hbm_levels": "datasheet_hbm_levels.png",
    "leakage": "datasheet_leakage.png",
    "ramp": "datasheet_ramp.png",
}
GATE_ROWS = (("hbm_gate_stress", "unpowered"), ("powered_gate_stress", "powered"))
UNPOWERED_ROWS = ("hbm_peak", "hbm_peak_pad_budget", "hbm_gate_stress")
POWERED_ROWS = ("powered_hbm_peak", "powered_gate_stress", "powered_release")
POWERED_FIGURES = ("start_v", "pad_crest_v", "supply_crest_a", "supply_crest_pct", "ml_vgs_max_v")
SI_PREFIX = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]?)$")


def quantity(value, unit):
    """A SPICE value with its unit, "10n" and "H" giving "10 nH"."""
    match = SI_PREFIX.match(value)
    if not match:
        raise Missing(f"'{value}' is not a plain SPICE number")
    number, prefix = match.groups()
    return f"{number} {prefix}{unit}"


def agreement_table(levels):
    lines = ["| Corner | Model peak (V) | Transistor peak (V) | Error (%) |", "|---|---|---|---|"]
    for corner, rows in sorted(by_corner(levels).items()):
        at_2kv = [row for row in rows if abs(row["kv"] - 2.0) < 1e-9]
        if not at_2kv:
            raise Missing(f"model sweep: no 2 kV point at {corner}")
        row = at_2kv[0]
        lines.append(f"| {corner} | {row['model_peak_v']:.3f} | {float(row['transistor_peak_v']):.3f} | {float(row['error_pct']):.1f} |")
    return lines


def shortest_ramps(ramps):
    lines = ["| Corner | Shortest ramp holding 1 mA and 1.98 V, model (us) |", "|---|---|"]
    for corner, rows in sorted(by_corner(ramps).items()):
        lines.append(f"| {corner} | {rows[0]['shortest_us']:.3g} |")
    return lines


def gate_stress_table(spec_folder, used, drawn):
    """Worst gate voltage of each corner, unpowered and powered, with the device that the oxide
    measurement named in the run's post.log."""
    spec_folder = pathlib.Path(spec_folder)
    found = []
    for row, rail in GATE_ROWS:
        kind = netlist_source(row, used, drawn)
        for corner, (where, volts) in worst_by_corner(row_values(spec_folder / "values.csv", row)).items():
            folder = run_folder(spec_folder / "hbm", where)
            worst = gate_worst(folder / "post.log")
            if worst is None:
                named = ["not named in post.log"] * 2 + [""] * 2
            else:
                named = [worst["device"], worst["pair"], worst["nets"], worst["time"]]
            found.append((corner, rail, volts, *named, f"`hbm/{folder.name}`", kind))
    lines = ["| Corner | Rail | Gate voltage (V) | Device | Pair | Nets | Time | Run | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, rail, volts, *rest in sorted(found, key=lambda entry: (entry[0], entry[1] == "powered")):
        lines.append(f"| {corner} | {rail} | {volts:.3f} | " + " | ".join(rest) + " |")
    return lines


def powered_runs(spec_folder):
    """The worst powered run of each corner, with what its deck printed."""
    spec_folder = pathlib.Path(spec_folder)
    runs = {}
    for corner, (where, volts) in worst_by_corner(row_values(spec_folder / "values.csv", "powered_hbm_peak")).items():
        _, params = place(where)
        try:
            powered = float(params.get("powered", "0")) > 0
        except ValueError:
            powered = False
        if not powered:
            raise Missing(f"powered_hbm_peak ran at '{where}', which is not powered")
        folder = run_folder(spec_folder / "hbm", where)
        figures = run_figures(folder / "run.log")
        missing = [name for name in POWERED_FIGURES if name not in figures]
        if missing:
            raise Missing(f"{folder / 'run.log'}: no {', '.join(missing)}")
        runs[corner] = {"where": where, "folder": folder, "peak_v": volts, "r_supply": params.get("r_supply"),
                        **{name: figures[name] for name in POWERED_FIGURES}}
    return runs


def powered_table(runs, kind, default_supply):
    """default_supply is the deck's own r_supply, for a run that does not set it."""
    lines = ["| Corner | Supply resistance | Peak rail (V) | Start (V) | Pad at the crest (V) | "
             "Supply network at the crest (A) | Share of the crest (%) | Largest DRV (V) | Run | Source |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, run in sorted(runs.items()):
        supply = quantity(run.get("r_supply") or default_supply, "Ohm")
        lines.append(f"| {corner} | {supply} | {run['peak_v']:.3f} | {run['start_v']:.2f} | {run['pad_crest_v']:.3f} | "
                     f"{run['supply_crest_a']:.3f} | {run['supply_crest_pct']:.1f} | {run['ml_vgs_max_v']:.3f} | "
                     f"`hbm/{run['folder'].name}` | {kind} |")
    return lines


HOTPLUG_FIGURES = ("peak_ma", "conduction_us", "charge_nc", "mu_vds_max_v")


def worst_value(records):
    """The (where, value) of the largest value."""
    if not records:
        raise Missing("no value to take the worst of")
    return max(records, key=lambda record: record[1])


def pad_paths_table(values_csv, specs):
    lines = ["| Path | Discharge | Route | Limit (V) | Worst (V) | Run | Card alone (V) | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for path, row, card, discharge, route in PAD_PATHS:
        where, value = worst_value(row_values(values_csv, row))
        card_where, card_value = worst_value(row_values(values_csv, card))
        lines.append(f"| {path} | {discharge} | {route} | {limit_of(specs, row):g} | {value:.2f} | {where} | "
                     f"{card_value:.2f} | {card_where} |")
    return lines


def pad_bias_table(values_csv):
    """Pad capacitance and leakage at each pad voltage that the rows ran."""
    capacitance = {place(where)[1].get("vpad"): value for where, value in
                   row_values(values_csv, "pad_cap") + row_values(values_csv, "pad_cap_ends")}
    leakage = {place(where)[1].get("bias"): value for where, value in
               row_values(values_csv, "pad_leak") + row_values(values_csv, "pad_leak_above_rail")}
    lines = ["| Pad voltage | Capacitance, tt, 27 C (pF) | Leakage, ff, 85 C (nA) |", "|---|---|---|"]
    for label, vpad, bias in (("0 V", "0", "0"), ("1.65 V", "1.65", None), ("3.3 V", "3.3", None),
                              (PAD_BIAS["1"], None, "1"), (PAD_BIAS["2"], None, "2")):
        cells = []
        for table, key, name, digits in ((capacitance, vpad, "vpad", 2), (leakage, bias, "bias", 1)):
            if key is None:
                cells.append("")
            elif key not in table:
                raise Missing(f"{values_csv}: no value at {name}={key}")
            else:
                cells.append(f"{table[key]:.{digits}f}")
        lines.append(f"| {label} | {cells[0]} | {cells[1]} |")
    return lines


def hotplug_runs(folder):
    """What each corner's hot-plug run printed, from `signoff sim` of the hotplug bench."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("*/run.log"))
    if not logs:
        raise Missing(f"{folder}: no hot-plug run; make datasheet runs the hotplug bench")
    runs = {}
    for log in logs:
        figures = run_figures(log)
        missing = [name for name in HOTPLUG_FIGURES if name not in figures]
        if missing:
            raise Missing(f"{log}: no {', '.join(missing)}")
        runs[log.parent.name.split("_vdd_")[0]] = figures
    return runs


def hotplug_table(runs):
    lines = ["| Corner | Peak current (mA) | Conduction (us) | Charge (nC) | MU drain-source while on (V) |",
             "|---|---|---|---|---|"]
    for corner, run in sorted(runs.items()):
        lines.append(f"| {corner} | {run['peak_ma']:.0f} | {run['conduction_us']:.2f} | {run['charge_nc']:.0f} | "
                     f"{run['mu_vds_max_v']:.2f} |")
    return lines


def run_title(where):
    """A run as a plot title names it, "tt, 0 C"."""
    corner, params = place(where)
    return f"{corner}, {params['temp']} C" if "temp" in params else corner


def views_table(netlist):
    *first, last = include_lines(netlist)
    leaves = f"{', '.join(first)} and {last}" if first else last
    return ["| View | File | Contents |", "|---|---|---|",
            f"| SPICE | {netlist.relative_to(ROOT)} | subcircuit gomrail (VDDH VSS), which includes {leaves} from its own folder |",
            "| Extracted SPICE | build/pex/gomrail.spice, from `make pex` | the whole macro as Magic extracts it, "
            "parallel fingers merged, capacitance kept |",
            "| GDS | build/layout/gomrail.gds, from `make layout` | top cell gomrail, with the four leaf cells placed in it |",
            "| LEF | build/lef/gomrail.lef, from `make lef` | the abstract that Magic writes from the GDS: the outline, "
            "VDDH and VSS as power and ground pins, and every other shape as obstruction |"]


def pin_table(pins):
    lines = ["| Pin | Layer | Lower left (um) | Upper right (um) | Size (um) |", "|---|---|---|---|---|"]
    for pin in pins:
        x1, y1, x2, y2 = pin["box"]
        lines.append(f"| {pin['name']} | {pin['layer']} | {x1:.3f}, {y1:.3f} | {x2:.3f}, {y2:.3f} | "
                     f"{x2 - x1:.3f} x {y2 - y1:.3f} |")
    return lines


def coverage_table(specs, params):
    names = {spec.get("name") for spec in specs}
    missing = [row for row in UNPOWERED_ROWS + POWERED_ROWS if row not in names]
    if missing:
        raise Missing(f"no row {', '.join(missing)} in the configuration")
    network = f"{quantity(params['l_supply'], 'H')} and 10 Ohm or 1 kOhm"
    return ["| Discharge | Rail | Covered by |", "|---|---|---|",
            f"| 2 kV HBM, VDDH positive to VSS | unpowered | rows {', '.join(UNPOWERED_ROWS)} |",
            f"| 2 kV HBM, VDDH positive to VSS | held at the supply through {network} | rows {', '.join(POWERED_ROWS)}. "
            "With a 2 ns current rise the powered peak exceeds 6 V at ss_rclow (failing). |",
            "| 4 kV HBM, VDDH positive to VSS | unpowered | printed by the model bench and plotted below, not rated |",
            "| HBM, VSS positive to VDDH | either | not simulated; the discharge takes the clamp's body diodes |",
            "| CDM | either | not simulated |"]


def revision():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise Missing(f"no git revision to name the runs by: {error}") from None


def plot_limits(specs, params):
    return {
        "hbm_current_a": float(params["amps_per_kv"]) * float(params["kv"]),
        "tlp_clamp_v": limit_of(specs, "tlp_clamp_v"),
        "peak_v": limit_of(specs, "hbm_peak"),
        "powered_peak_v": limit_of(specs, "powered_hbm_peak"),
        "pad_budget_v": limit_of(specs, "hbm_peak_pad_budget"),
        "gate_v": limit_of(specs, "hbm_gate_stress"),
        "ramp_ma": limit_of(specs, "wake_clamp_current"),
        "standby_typ_ua": limit_of(specs, "standby_typ"),
        "standby_hot_ua": limit_of(specs, "standby_hot"),
    }


def write(doc, model):
    spec_folder = ROOT / "build/signoff/gomrail/spec"
    specs = config_specs(ROOT / "signoff/gomrail.toml")
    used = netlists(spec_folder / "values.csv")
    drawn = all_drawn(ROOT / "signoff/gomrail.toml")
    params = deck_params(ROOT / "benches/hbm.sp")
    limits = plot_limits(specs, params)
    parameters = model_parameters(model)
    levels = read_csv(model / "hbm_levels.csv", ["kv"], ["model_peak_v"])
    ramps = read_csv(model / "ramp.csv", ["ramp_us", "rail_ma", "shortest_us"])
    leaks = read_csv(model / "leak.csv", ["temp_c", "leak_ua"])
    powered = powered_runs(spec_folder)
    hotplug = hotplug_runs(ROOT / "build/signoff/gomrail.sim.hotplug/spec/hotplug")
    if "tt" not in powered:
        raise Missing("powered_hbm_peak has no run at tt")
    wave_run = powered["tt"]["folder"]
    pins = layout_pins(ROOT / "layout/gomrail.tcl")
    macro_figures = report("gomrail_macro")["figures"]
    if "gomrail.area_um2" not in macro_figures:
        raise Missing("build/signoff/gomrail_macro/report.json: no gomrail.area_um2")
    macro_area = float(macro_figures["gomrail.area_um2"])
    x1, y1, x2, y2 = outline(ROOT / "build/layout/gomrail.gds", "gomrail", macro_area)
    hbm_source = netlist_source("hbm_peak_typ", used, drawn)
    powered_source = netlist_source("powered_hbm_peak", used, drawn)
    model_points = netlist_source("model_agreement", used, drawn)
    ramp_source = netlist_source("wake_clamp_current", used, drawn)
    run_name = "`signoff run signoff/gomrail.toml`"
    pad_values = existing(ROOT / "build/signoff/gomrail_pad/spec/values.csv", "no pad run; run `make signoff` first")
    pad_specs = config_specs(ROOT / "signoff/gomrail_pad.toml")
    pad_pins = layout_pins(ROOT / "layout/gomrail_pad.tcl")
    pad_geometry = padres.read_geometry(ROOT / "layout/gomrail_pad.tcl")
    pad_figures = report("gomrail_pad")["figures"]
    if "gomrail_pad.area_um2" not in pad_figures:
        raise Missing("build/signoff/gomrail_pad/report.json: no gomrail_pad.area_um2")
    pad_area = float(pad_figures["gomrail_pad.area_um2"])
    px1, py1, px2, py2 = outline(ROOT / "build/layout/gomrail_pad.gds", "gomrail_pad", pad_area)
    series = deck_params(existing(ROOT / "build/pex/gomrail_pad.series.spice", "no series estimate; run `make pex`"))
    pad_series = f"{float(series['r_dup']):.3f} Ohm for DUP and {float(series['r_ddn']):.3f} Ohm for DDN"

    plot_tlp(spec_folder, limits, doc / PLOTS["tlp"])
    plot_hbm_wave(spec_folder / "hbm" / "tt" / "hbm_wave.dat", limits, "2 kV HBM into the unpowered rail, tt, 27 C",
                  doc / PLOTS["hbm_wave"])
    plot_hbm_wave(wave_run / "hbm_wave.dat", limits | {"peak_v": limits["powered_peak_v"]},
                  f"2 kV HBM into the powered rail, {run_title(powered['tt']['where'])}", doc / PLOTS["powered_wave"], powered=True)
    plot_hbm_levels(levels, parameters, limits, doc / PLOTS["hbm_levels"])
    plot_leakage(leaks, parameters, limits, doc / PLOTS["leakage"])
    plot_ramp(ramps, ramp_points(spec_folder / "values.csv"), limits, doc / PLOTS["ramp"])

    network = f"{quantity(params['l_supply'], 'H')} and either 10 Ohm or 1 kOhm"
    text = ["# Gomrail datasheet", "",
            "This file is written by `make datasheet` (gomrail/datasheet.py) from the last `make signoff` and the model's "
            f"sweeps, here on revision {revision()}; change the generator, not this file.", "", INTRO, "", "## Pins", "", *PINS, "",
            "## Operating conditions", "",
            "| Condition | Range |", "|---|---|",
            "| Supply VDDH | 3.0 to 3.6 V |",
            "| Supply ripple | not rated for device voltage (see above) |",
            "| Temperature | 0 to 85 C |",
            "| Supply ramp from 0 V | 2 us or longer to 3.6 V (rows ramp2_clamp_current and ramp2_stress below); 10 us is the specification's |",
            f"| HBM | 2 kV ({limits['hbm_current_a']:g} A peak), VDDH positive to VSS, into the unpowered rail and into the rail held at the supply, "
            f"from the hbm bench's tester ({quantity(params['c_hbm'], 'F')}, {quantity(params['r_hbm'], 'Ohm')}, "
            f"{quantity(params['l_hbm'], 'H')}) |", "",
            "The model's shortest tolerated ramp at each corner, from `python3 -m gomrail.model ramp`:", "",
            *shortest_ramps(ramps), "",
            "A supply edge faster than 2 us fires the clamp. A hot plug from 0 to 3.6 V in 100 ns through 1 Ohm "
            "(the hotplug bench, `signoff sim signoff/gomrail.toml hotplug --at vdd=3.6`, run by `make datasheet`) "
            "conducts while the rail current is above 1 mA, and the hold keeps it on for its own time constant:", "",
            *hotplug_table(hotplug), "",
            "## Specification", "",
            f"Every row of the specification and of the project, worst over its corners, from {run_name}. "
            "Source says whether the figure comes from the model, the schematic or the "
            "extracted layout (every leaf cell drawn and extracted).", "",
            *spec_table("gomrail"), "",
            "The drawn blocks, each from its own `signoff run signoff/NAME.toml` on its extraction:", ""]
    for name, _ in DRAWN:
        text += [f"**{name}**", "", *spec_table(name), ""]
    text += ["The supply and temperature crossings, from `signoff run signoff/gomrail_crossings.toml`:", "",
             *spec_table("gomrail_crossings"), "",
             "## Gate-oxide stress during HBM", "",
             "The oxide measurement reads every MOS device of the simulated netlist and takes its largest gate-source, "
             f"gate-drain or gate-bulk voltage over the 2 kV discharge, against a target of {limits['gate_v']:g} V "
             "(rows hbm_gate_stress and powered_gate_stress). Each line is the worst run of its corner over 0 and 85 C, "
             f"from the hbm bench of {run_name}, with the device, pair and nets that the run's post.log names.", "",
             *gate_stress_table(spec_folder, used, drawn), "",
             "## HBM into a powered rail", "",
             "In operation the rail is at the supply when a discharge arrives, so the detector's capacitor is charged "
             "and the taps sit at their DC points. The hbm bench with powered=1 holds the pad at the corner's supply "
             f"through {network}, a board regulator behind package, bond wire and trace that sinks either some of "
             "the discharge or almost none of it. The network is the bench's estimate of what surrounds the macro, not "
             "part of the macro, and on-chip decoupling is left out, because it would take part of the discharge from "
             "the clamp. Once DRV rises, the driver's hold pulls the detector's resistor midpoint down, so the clamp "
             "stays on for the hold's time constant whatever the supply can sink, and lets go afterwards (row "
             "powered_release, the rail current under 10 uA within 5 us with the 10 Ohm network).", "",
             f"Each line is the worst run of its corner over 0 and 85 C (row powered_hbm_peak, at most "
             f"{limits['powered_peak_v']:g} V), from the hbm bench of {run_name}. The supply network's current is read "
             "where the discharge current peaks, and the clamp carries the rest of the crest.", "",
             *powered_table(powered, powered_source, params["r_supply"]), "",
             f"The powered waveform at tt, from the run `hbm/{wave_run.name}` ({powered_source}), with the current "
             "that the supply network sinks:", "",
             f"![Powered HBM]({PLOTS['powered_wave']})", "",
             "## Model agreement", "",
             f"2 kV HBM peak of the model against a transistor run ({model_points}) at the same corner, from "
             "`python3 -m gomrail.model sweep` on the parameters that the model bench wrote in "
             f"{run_name}:", "",
             *agreement_table(levels), "",
             "## I/O-pad diode pair", "",
             "gomrail_pad (PAD, VDDH, VSS) is the diode pair of one I/O pad: DUP (sky130_fd_pr__diode_pd2nw_05v5, "
             f"{pad_geometry['dup_stripes']:.0f} p+ stripes of {pad_geometry['dup_width']:g} x "
             f"{pad_geometry['dup_length']:g} um in an n-well on VDDH) from PAD to VDDH, and DDN "
             f"(sky130_fd_pr__diode_pw2nd_05v5, {pad_geometry['ddn_stripes']:.0f} n+ stripes of "
             f"{pad_geometry['ddn_width']:g} x {pad_geometry['ddn_length']:g} um in the substrate) from VSS to PAD, "
             "each in its guard rings, with an n-well bar on VDDH between them. One gomrail serves the pads of its "
             "rail, and each pad holds one gomrail_pad. Its views are cells/gomrail_pad.spice, "
             "build/layout/gomrail_pad.gds (top cell gomrail_pad) and build/lef/gomrail_pad.lef (`make lef`). "
             "The pins, placed by layout/gomrail_pad.tcl:", "",
             *pin_table(pad_pins), "",
             f"The outline is {px2 - px1:.2f} x {py2 - py1:.2f} um ({pad_area:,.0f} um2), so the cell fits beside "
             "one pad inside the kit's 80 x 200 um GPIO pad outline. The chip's PAD, VDDH and VSS wiring must land "
             "along the met4 buses, which carry the whole discharge.", "",
             "Each path is a 2 kV HBM from the pad with the fourth terminal floating, every corner at 0 and 85 C, "
             "from the pad bench of `signoff run signoff/gomrail_pad.toml` on the extracted pad cell and the "
             "extracted macro, with the 0.5 Ohm rail bus and a wiring estimate of 0.04 Ohm a connection. In "
             "ngspice the kit's diode cards carry no series resistance to speak of (rs_int over the area in um2), "
             f"so the bench adds each diode's on-resistance as estimated from its drawn stripes ({pad_series}, "
             "`python -m gomrail.padres`). The cards alone, at ss_rclow and 85 C, are printed beside.", "",
             *pad_paths_table(pad_values, pad_specs), "",
             "Every row of the pad's configuration:", "",
             *spec_table("gomrail_pad"), "",
             "The pad voltage must stay between VSS - 0.3 V and VDDH + 0.3 V. At VDDH + 0.3 V DUP is forward-biased "
             "by 0.3 V, and at 85 C it then conducts microamps, far above the 10 nA of the leakage row, which stays "
             "open (signoff/pending). Capacitance and leakage from the padcap and padleak benches of the same run:", "",
             *pad_bias_table(pad_values), "",
             "Not modelled: DUP's vertical PNP to the substrate, which carries part of a PS discharge straight to "
             "VSS in silicon, and the n-well to substrate junctions, which have no kit model. Both would only add "
             "paths beside the simulated ones, so leaving them out errs on the safe side for PS and ND. Pad to pad "
             "(row pad_to_pad_peak) stacks DUP, the rail clamp and the other pad's DDN, and is printed only.", "",
             "## Area", "", *area_table(DRAWN + [("gomrail_pad", "gomrail_pad")]), "",
             "## Integration", "",
             "The macro is one top cell between VDDH and VSS. Its views are:", "",
             *views_table(ROOT / "cells/gomrail.spice"), "",
             "A testbench includes cells/gomrail.spice and the kit's device models at its corner, and instantiates "
             "gomrail with its two pins.", "",
             "The pins are placed by layout/gomrail.tcl, here in the macro's own frame:", "",
             *pin_table(pins), "",
             f"The outline is {x2 - x1:.3f} x {y2 - y1:.3f} um ({macro_area:,.0f} um2), from {x1:.3f}, {y1:.3f} to "
             f"{x2:.3f}, {y2:.3f} um in the same frame, as build/layout/gomrail.gds bounds the cell and "
             "`signoff run signoff/gomrail_macro.toml` measures its area.", "",
             "The chip's VDDH and VSS buses must land on the stripes along their length, not at an end, because the "
             "whole discharge leaves the clamp through them. Every rating assumes at most "
             f"{quantity(params['r_bus'], 'Ohm')} of bus in series between the pad and VDDH, as every bench has.", "",
             "The ratings cover these discharges:", "",
             *coverage_table(specs, params), "",
             "## Curves", "",
             f"TLP I-V at three corners ({netlist_source('tlp_clamp_v', used, drawn)}), from the runs `tlp/tt`, "
             f"`tlp/ss_rclow` and `tlp/ff_rchigh` of {run_name}:", "",
             f"![TLP]({PLOTS['tlp']})", "",
             f"2 kV HBM into the unpowered rail at tt, 27 C ({hbm_source}), from the run `hbm/tt` of the same sign-off:", "",
             f"![HBM]({PLOTS['hbm_wave']})", "",
             "HBM peak against level to 8 kV, from the model (`python3 -m gomrail.model sweep --kv 1:8:0.5`), with "
             f"the transistor points ({model_points}) that the model bench ran in {run_name}. A line ends where the "
             "rail passes the top of the model's clamp table (15 V), because the channels alone, with no snapback in "
             "the kit's models, no longer hold it:", "",
             f"![HBM levels]({PLOTS['hbm_levels']})", "",
             "Standby current against temperature, from the model (`python3 -m gomrail.model leak`), with the "
             f"transistor points ({model_points}) that the model bench ran:", "",
             f"![Leakage]({PLOTS['leakage']})", "",
             "Peak rail current against supply ramp time, from the model (`python3 -m gomrail.model ramp`), with the "
             f"transistor points ({ramp_source}) of the 10 us and 5 us ramp rows (without the p-well junction) in "
             f"{run_name}:", "",
             f"![Ramp]({PLOTS['ramp']})", ""]
    (doc / "datasheet.md").write_text("\n".join(text))


def ready():
    names = [path.stem for path in sorted((ROOT / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]
    try:
        for name in names:
            report(name)
        model_parameters(ROOT / "build/model")
    except Missing as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for datasheet.md and its plots")
    parser.add_argument("--model", default=str(ROOT / "build/model"), help="folder of the model's parameters and sweeps")
    parser.add_argument("--ready", action="store_true", help="exit 1 unless every configuration has a whole run")
    args = parser.parse_args(argv)
    if args.ready:
        return ready()
    try:
        write(pathlib.Path(args.doc), pathlib.Path(args.model))
    except (Missing, MeasureError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {pathlib.Path(args.doc) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
