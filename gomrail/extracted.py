import argparse
import pathlib
import re
import sys
from collections import Counter

from gomrail import MeasureError
from gomrail.netlist import KIT_MOS, _join

KIT_DIODES = ("sky130_fd_pr__diode_pd2nw_05v5", "sky130_fd_pr__diode_pw2nd_05v5")
SUMMED = ("w", "ad", "as", "pd", "ps")
DIODE_SUMMED = ("area", "perim", "pj")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
# The kit's MOS cards carry one body resistance network an instance, so an instance of
# hundreds of fingers sends all their impact-ionisation current through it. At Vds = 3.2 V
# and Vgs = 1.45 V an nfet_01v8 of nf = 600 reads Vth 0.39 V against 0.71 V for each of
# its fingers alone, while nf = 10 stays within 2 mV of one finger.
MAX_FINGERS = 10
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def split_instance(text, where):
    """Nets, model and parameters of an X line."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = text.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = {}
    for token in tokens[len(positional):]:
        if "=" not in token:
            raise MeasureError(f"{where}: {token!r} follows the parameters")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    if len(positional) < 3:
        raise MeasureError(f"{where}: an instance needs nets and a model")
    return positional[0], positional[1:-1], positional[-1], parameters


# MERGING

def merge_fingers(text, path="netlist", names=None):
    """The netlist with every set of parallel kit MOS fingers written as one device.

    Fingers are parallel when they share model, gate, bulk, length and the pair of
    source and drain nets in either order. The merged device takes the order that
    most of its fingers have, the sum of their widths and junctions, and nf equal to
    the number of fingers, with the junctions of reversed fingers moved to the
    other side. A group of more than MAX_FINGERS fingers is written as several equal
    devices in parallel. Parallel stripes of one kit diode become one diode with their
    areas and perimeters added, named as `names` gives it for its model and nets, or
    after its first stripe. Every other line, parasitic capacitors included, is kept.
    """
    lines = _join((f"{path} line {index}", raw.strip()) for index, raw in enumerate(text.splitlines(), 1))
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise MeasureError(f"{path} holds no .subckt")
    out = []
    groups = {}
    order = []
    diodes = {}
    inside = False
    for where, line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise MeasureError(f"{where}: .ends without .subckt")
            out.extend(_write_groups(groups, order))
            out.extend(_write_diodes(diodes, names or {}))
            groups.clear()
            order.clear()
            diodes.clear()
            inside = False
            out.append(line)
            continue
        if inside and lower[:1] == "x":
            name, nets, model, parameters = split_instance(line, where)
            if KIT_MOS.fullmatch(model.lower()):
                if len(nets) != 4:
                    raise MeasureError(f"{where}: a MOS needs four nets, not {len(nets)}")
                _add_finger(groups, order, name, nets, model, parameters, where)
                continue
            if model.lower() in KIT_DIODES:
                _add_stripe(diodes, name, nets, model, parameters, where)
                continue
        out.append(line)
    if inside:
        raise MeasureError(f"{path} ends inside a .subckt")
    return "\n".join(out) + "\n"


def _add_finger(groups, order, name, nets, model, parameters, where):
    drain, gate, source, bulk = nets
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasureError(f"{where}: the MOS has no {key}")
    for key in ("m", "mult"):
        if key in parameters and number(parameters[key], where) != 1:
            raise MeasureError(f"{where}: a finger with {key}={parameters[key]} is not merged")
    length = number(parameters["l"], where)
    key = (model.lower(), gate, bulk, frozenset((drain, source)), round(length, 15))
    if key not in groups:
        groups[key] = {"name": name, "model": model, "gate": gate, "bulk": bulk, "l": parameters["l"],
                       "orders": Counter(), "first": (drain, source), "sums": {}, "given": set(), "fingers": 0}
        order.append(key)
    group = groups[key]
    group["orders"][(drain, source)] += 1
    fingers = parameters.get("nf", "1")
    group["fingers"] += int(round(number(fingers, where)))
    sums = group["sums"].setdefault((drain, source), dict.fromkeys(SUMMED, 0.0))
    for item in SUMMED:
        if item in parameters:
            sums[item] += number(parameters[item], where)
            group["given"].add(item)


def _write_groups(groups, order):
    lines = []
    for key in order:
        group = groups[key]
        counts = group["orders"]
        best = max(counts.values())
        drain, source = group["first"] if counts[group["first"]] == best else \
            next(pair for pair, count in counts.items() if count == best)
        totals = dict.fromkeys(SUMMED, 0.0)
        for pair, sums in group["sums"].items():
            for item in SUMMED:
                # a reversed finger's drain junction lies on the merged device's source
                target = SWAPPED.get(item, item) if pair != (drain, source) else item
                totals[target] += sums[item]
        items = [item for item in SUMMED if item in group["given"] or SWAPPED.get(item) in group["given"]]
        fingers = group["fingers"]
        for index, count in enumerate(_chunks(fingers)):
            name = group["name"] if index == 0 else f"{group['name']}_{index}"
            values = " ".join(f"{item}={totals[item] * count / fingers:.6g}" for item in items)
            lines.append(f"{name} {drain} {group['gate']} {source} {group['bulk']} {group['model']} "
                         f"{values} l={group['l']} nf={count}")
    return lines


def _add_stripe(diodes, name, nets, model, parameters, where):
    if len(nets) != 2:
        raise MeasureError(f"{where}: a diode needs two nets, not {len(nets)}")
    for key in ("m", "mult"):
        if key in parameters and number(parameters[key], where) != 1:
            raise MeasureError(f"{where}: a diode with {key}={parameters[key]} is not merged")
    unknown = set(parameters) - set(DIODE_SUMMED) - {"rs_int", "m", "mult"}
    if unknown:
        raise MeasureError(f"{where}: a diode with {', '.join(sorted(unknown))} is not merged")
    if "area" not in parameters:
        raise MeasureError(f"{where}: the diode has no area")
    series = parameters.get("rs_int", "0")
    key = (model.lower(), nets[0].lower(), nets[1].lower(), number(series, where))
    if key not in diodes:
        diodes[key] = {"name": name, "nets": nets, "model": model, "rs_int": series,
                       "sums": dict.fromkeys(DIODE_SUMMED, 0.0), "given": []}
    diode = diodes[key]
    for item in DIODE_SUMMED:
        if item in parameters:
            diode["sums"][item] += number(parameters[item], where)
            if item not in diode["given"]:
                diode["given"].append(item)


def _write_diodes(diodes, names):
    lines = []
    for key, diode in diodes.items():
        name = names.get(key[:3], diode["name"])
        values = " ".join(f"{item}={diode['sums'][item]:.6g}" for item in diode["given"])
        lines.append(f"{name} {' '.join(diode['nets'])} {diode['model']} {values} rs_int={diode['rs_int']}")
    return lines


def schematic_names(text, path="schematic"):
    """Names of the schematic's kit diodes by (model, anode, cathode), where one instance has them."""
    found = {}
    for where, line in _join((f"{path} line {index}", raw.strip()) for index, raw in enumerate(text.splitlines(), 1)):
        if line[:1].lower() != "x":
            continue
        name, nets, model, _ = split_instance(line, where)
        if model.lower() in KIT_DIODES and len(nets) == 2:
            key = (model.lower(), nets[0].lower(), nets[1].lower())
            found.setdefault(key, []).append(name)
    return {key: names[0] for key, names in found.items() if len(names) == 1}


def _chunks(fingers):
    """Finger counts of the devices that carry a merged group, none over MAX_FINGERS."""
    devices = -(-fingers // MAX_FINGERS)
    return [fingers // devices + (1 if index < fingers % devices else 0) for index in range(devices)]


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of an extracted netlist into devices")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    parser.add_argument("--schematic", type=pathlib.Path, help="name merged diodes as this netlist does")
    options = parser.parse_args(argv)
    try:
        names = {}
        for path in filter(None, (options.netlist, options.schematic)):
            try:
                text = path.read_text()
            except OSError as error:
                raise MeasureError(f"cannot read {path}: {error.strerror}") from None
            if path == options.schematic:
                names = schematic_names(text, path)
            else:
                netlist = text
        merged = merge_fingers(netlist, options.netlist, names)
    except MeasureError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Written by gomrail/extracted.py from {options.netlist}: parallel MOS fingers and diode stripes merged\n"
    options.output.write_text(header + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
