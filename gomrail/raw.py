import pathlib
import re
from dataclasses import dataclass

import numpy as np

from gomrail import MeasureError


class RawError(MeasureError):
    pass


@dataclass
class Plot:
    name: str  # the Plotname line, e.g. "Transient Analysis"
    scale_name: str  # first variable, "time" for a transient
    vectors: dict

    @property
    def scale(self):
        return self.vectors[self.scale_name]


def normalise(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_raw(path, plot=0):
    """One plot of an ngspice raw file, chosen by position or by its Plotname."""
    plots = read_plots(path)
    if isinstance(plot, str):
        for candidate in plots:
            if candidate.name.lower() == plot.lower():
                return candidate
        names = ", ".join(repr(candidate.name) for candidate in plots)
        raise RawError(f"{path} has no plot named {plot!r} (it has {names})")
    if not 0 <= plot < len(plots):
        raise RawError(f"{path} has {len(plots)} plot(s), not a plot {plot}")
    return plots[plot]


def read_plots(path):
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror}") from None
    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"raw file {path} is empty")
    return plots


def _read_plot(data, position, path):
    # HEADER
    header = {}
    names = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends without a Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        if in_variables and line[0] in " \t":
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(fields[1])
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: unexpected header line {line.strip()!r}")
        in_variables = key == "variables"
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    plotname = header.get("plotname", "")
    flags = header.get("flags")
    if flags is None:
        raise RawError(f"{path}: plot {plotname!r} has no Flags: line")
    if flags.lower() != "real":
        raise RawError(f"{path}: plot {plotname!r} has 'Flags: {flags}', only real data can be read")
    if not names:
        raise RawError(f"{path}: plot {plotname!r} has no Variables: section")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: plot {plotname!r} lacks a readable No. Variables: or No. Points: line") from None
    if variable_count != len(names):
        raise RawError(f"{path}: plot {plotname!r} declares {variable_count} variables and lists {len(names)}")
    if point_count < 1:
        raise RawError(f"{path}: plot {plotname!r} has no points")

    # DATA
    if key == "binary":
        size = 8 * variable_count * point_count
        block = data[position:position + size]
        following = data[position + size:].lstrip(b"\r\n")
        if len(block) < size or (following and not following.startswith((b"Title:", b"Plotname:"))):
            stored = len(data) - position
            raise RawError(f"{path}: plot {plotname!r} declares {point_count} points of {variable_count} "
                           f"variables ({size} bytes) but holds {stored} bytes of data")
        values = np.frombuffer(block, dtype="<f8").reshape(point_count, variable_count)
        position += size
    else:
        match = re.compile(rb"^\S", re.MULTILINE).search(data, position)
        end = match.start() if match else len(data)
        tokens = data[position:end].decode("latin-1").split()
        if len(tokens) != point_count * (variable_count + 1):
            raise RawError(f"{path}: plot {plotname!r} declares {point_count} points of {variable_count} "
                           f"variables but holds {len(tokens)} values and indices")
        rows = np.array(tokens, dtype=object).reshape(point_count, variable_count + 1)
        if list(rows[:, 0]) != [str(index) for index in range(point_count)]:
            raise RawError(f"{path}: plot {plotname!r} has its point indices out of sequence")
        try:
            values = rows[:, 1:].astype(float)
        except ValueError:
            raise RawError(f"{path}: plot {plotname!r} holds a value that is not a number") from None
        position = end

    # VECTORS
    vectors = {}
    for index, name in enumerate(names):
        column = np.array(values[:, index], dtype=float)
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise RawError(f"{path}: {name} is {column[bad[0]]} at point {bad[0]} of plot {plotname!r}")
        normalised = normalise(name)
        if normalised in vectors:
            raise RawError(f"{path}: plot {plotname!r} names {normalised} twice")
        vectors[normalised] = column
    return Plot(plotname, normalise(names[0]), vectors), position
