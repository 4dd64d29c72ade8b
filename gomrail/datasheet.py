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

from gomrail import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CLAMP_UM2 = 15000
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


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


def wrdata(path, vectors=3):
    """Time and one column a vector of the hbm bench's wrdata file (pad, discharge, DRV)."""
    path = existing(path, "no waveform")
    try:
        times, values = blocks.read_wrdata(path, vectors)
    except blocks.SimulationError as error:
        raise Missing(str(error)) from None
    return times, np.column_stack(values)


# ROWS
def source(row, figure, used, drawn):
    """Where a row's figures come from. signoff calls the netlists that a configuration gives
    "configured", which are the extractions when every cell of it is drawn, and a drawn block's
    own extraction "layout"."""
    if figure.startswith("model."):
        return "model"
    kinds = {"extracted" if kind == "layout" or (kind == "configured" and drawn) else kind
             for kind in used.get(row, set())}
    if not kinds:
        return "not run"
    if kinds == {"extracted"}:
        return "extracted layout"
    if kinds == {"schematic"}:
        return "schematic"
    return "schematic and extracted layout"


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


def figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    plot, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=100)
    axes.grid(True, alpha=0.3)
    return pyplot, plot, axes


def save(pyplot, plot, path):
    plot.tight_layout()
    plot.savefig(path)
    pyplot.close(plot)


def tlp_curve(folder, pulses=10):
    figures = run_figures(pathlib.Path(folder) / "post.log")
    try:
        current = [figures[f"i_{k}_a"] for k in range(1, pulses + 1)]
        voltage = [figures[f"v_{k}_v"] for k in range(1, pulses + 1)]
    except KeyError as error:
        raise Missing(f"{folder}: no TLP figure {error}") from None
    return np.array(current), np.array(voltage)


def plot_tlp(runs, out):
    pyplot, plot, axes = figure()
    for corner in PLOT_CORNERS:
        current, voltage = tlp_curve(runs / "tlp" / corner)
        axes.plot(voltage, current, "o-", label=corner)
    axes.set_xlabel("pad voltage, 70 to 90% of the pulse (V)")
    axes.set_ylabel("clamp current (A)")
    axes.set_title("TLP, 100 ns pulses, 10 ns rise")
    axes.legend()
    save(pyplot, plot, out)


def plot_hbm_wave(runs, out):
    times, columns = wrdata(runs / "hbm" / "tt" / "hbm_wave.dat")
    pyplot, plot, axes = figure()
    axes.plot(times * 1e9, columns[:, 0], label="pad (V)")
    axes.plot(times * 1e9, columns[:, 2], label="DRV (V)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    current = axes.twinx()
    current.plot(times * 1e9, columns[:, 1], "k--", label="discharge (A)")
    current.set_ylabel("A")
    axes.set_title("2 kV HBM at tt, 27 C")
    lines = axes.get_lines() + current.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], loc="upper right")
    save(pyplot, plot, out)


def plot_hbm_levels(records, parameters, out):
    pyplot, plot, axes = figure()
    for corner, rows in sorted(by_corner(records).items()):
        held = [row for row in rows if row["model_peak_v"] is not None]
        line, = axes.plot([row["kv"] for row in held], [row["model_peak_v"] for row in held], label=f"{corner} model")
        points = {float(kv): value for kv, value in parameters[corner].get("transistor_peak_v", {}).items()}
        if points:
            axes.plot(list(points), list(points.values()), "o", color=line.get_color())
    axes.axhline(6.0, color="r", linestyle=":", label="limit at 2 kV")
    axes.set_xlabel("HBM level (kV)")
    axes.set_ylabel("peak pad voltage (V)")
    axes.set_title("HBM peak against level (lines model, dots transistors)")
    axes.legend(fontsize=7)
    save(pyplot, plot, out)


def plot_leakage(records, parameters, out):
    pyplot, plot, axes = figure()
    for corner, rows in sorted(by_corner(records).items()):
        line, = axes.semilogy([row["temp_c"] for row in rows], [row["leak_ua"] for row in rows], label=f"{corner} model")
        leak = parameters[corner].get("leak", {})
        if leak.get("temps_c"):
            axes.semilogy(leak["temps_c"], np.array(leak["current_a"]) * 1e6, "o", color=line.get_color())
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("standby current (uA)")
    axes.set_title("Standby current (lines model, dots transistors)")
    axes.legend(fontsize=7)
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


def plot_ramp(records, points, out):
    pyplot, plot, axes = figure()
    for corner, rows in sorted(by_corner(records).items()):
        line, = axes.loglog([row["ramp_us"] for row in rows], [max(row["rail_ma"], 1e-6) for row in rows], label=f"{corner} model")
        if points.get(corner):
            ramps, currents = zip(*sorted(points[corner]))
            axes.loglog(ramps, currents, "o", color=line.get_color())
    axes.axhline(1.0, color="r", linestyle=":", label="1 mA")
    axes.set_xlabel("supply ramp, 0 V to the supply (us)")
    axes.set_ylabel("peak rail current (mA)")
    axes.set_title("Supply ramp against clamp current (lines model, dots transistors)")
    axes.legend(fontsize=7)
    save(pyplot, plot, out)


# DOCUMENT
INTRO = """Gomrail is a power-rail ESD clamp for the 3.3 V I/O supply of a SKY130 chip, built only from
1.8 V thin-oxide devices. Every MOS device sits in a stack, so that no gate oxide or channel holds more
than 1.98 V at DC or during the supply ramp. An RC detector drives a stacked inverter, which turns on a
cascoded pair of wide nfets from VDDH to VSS for about a microsecond after a fast edge. A diode string
and a MIM ladder hold the stack's taps at thirds of the rail."""

PINS = [
    "| Pin | Kind | Description |",
    "|---|---|---|",
    "| VDDH | supply | protected rail, 3.0 to 3.6 V; met5 stripe over the clamp's own VDDH band |",
    "| VSS | ground | return of the discharge; met5 stripe over the clamp's own VSS band |",
]

DRAWN = [("gomrail_macro", "gomrail"), ("gomrail_bias", "gomrail_bias"), ("gomrail_clamp", "gomrail_clamp"),
         ("gomrail_detect", "gomrail_detect"), ("gomrail_driver", "gomrail_driver")]
PLOTS = {
    "tlp": "datasheet_tlp.png",
    "hbm_wave": "datasheet_hbm.png",
    "hbm_levels": "datasheet_hbm_levels.png",
    "leakage": "datasheet_leakage.png",
    "ramp": "datasheet_ramp.png",
}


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


def revision():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise Missing(f"no git revision to name the runs by: {error}") from None


def write(doc, model):
    runs = ROOT / "build/signoff/gomrail/spec"
    parameters = model_parameters(model)
    levels = read_csv(model / "hbm_levels.csv", ["kv"], ["model_peak_v"])
    ramps = read_csv(model / "ramp.csv", ["ramp_us", "rail_ma", "shortest_us"])
    leaks = read_csv(model / "leak.csv", ["temp_c", "leak_ua"])

    plot_tlp(runs, doc / PLOTS["tlp"])
    plot_hbm_wave(runs, doc / PLOTS["hbm_wave"])
    plot_hbm_levels(levels, parameters, doc / PLOTS["hbm_levels"])
    plot_leakage(leaks, parameters, doc / PLOTS["leakage"])
    plot_ramp(ramps, ramp_points(ROOT / "build/signoff/gomrail/spec/values.csv"), doc / PLOTS["ramp"])

    text = ["# Gomrail datasheet", "",
            "This file is written by `make datasheet` (gomrail/datasheet.py) from the last `make signoff` and the model's "
            f"sweeps, here on revision {revision()}; change the generator, not this file.", "", INTRO, "", "## Pins", "", *PINS, "",
            "## Operating conditions", "",
            "| Condition | Range |", "|---|---|",
            "| Supply VDDH | 3.0 to 3.6 V |",
            "| Temperature | 0 to 85 C |",
            "| Supply ramp from 0 V | 5 us or longer (rows ramp5_stress and ramp5_clamp_current below, transistors); 10 us is the specification's |",
            "| HBM | 2 kV into the unpowered rail (1.3 A peak) |", "",
            "The model's shortest tolerated ramp at each corner, from `python3 -m gomrail.model ramp`:", "",
            *shortest_ramps(ramps), "",
            "## Specification", "",
            "Every row of the specification and of the project, worst over its corners, from `signoff run "
            "signoff/gomrail.toml`. Source says whether the figure comes from the model, the schematic or the "
            "extracted layout (every leaf cell drawn and extracted).", "",
            *spec_table("gomrail"), "",
            "The drawn blocks, each from its own `signoff run signoff/NAME.toml` on its extraction:", ""]
    for name, _ in DRAWN:
        text += [f"**{name}**", "", *spec_table(name), ""]
    text += ["The supply and temperature crossings, from `signoff run signoff/gomrail_crossings.toml`:", "",
             *spec_table("gomrail_crossings"), "",
             "## Model agreement", "",
             "2 kV HBM peak of the model against a transistor run on the extracted cells at the same corner, from "
             "`python3 -m gomrail.model sweep` on the parameters that the model bench wrote in the last sign-off:", "",
             *agreement_table(levels), "",
             "## Area", "", *area_table(DRAWN), "",
             "## Curves", "",
             "TLP I-V at three corners, from the tlp bench in `signoff run signoff/gomrail.toml`:", "",
             f"![TLP]({PLOTS['tlp']})", "",
             "2 kV HBM waveform at tt, from the hbm bench in the same run:", "",
             f"![HBM]({PLOTS['hbm_wave']})", "",
             "HBM peak against level to 8 kV, from `python3 -m gomrail.model sweep --kv 1:8:0.5`, with the transistor "
             "points that the model bench ran. A line ends where the rail passes the top of the model's clamp table "
             "(15 V), because the channels alone, with no snapback in the kit's models, no longer hold it:", "",
             f"![HBM levels]({PLOTS['hbm_levels']})", "",
             "Standby current against temperature, from `python3 -m gomrail.model leak`, with the transistor points "
             "that the model bench ran:", "",
             f"![Leakage]({PLOTS['leakage']})", "",
             "Peak rail current against supply ramp time, from `python3 -m gomrail.model ramp`, with the transistor "
             "points of the 10 us and 5 us ramp rows (without the p-well junction) in the sign-off run:", "",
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
    except (Missing, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {pathlib.Path(args.doc) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
