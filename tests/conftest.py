import json
import pathlib

import numpy as np
import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def raw_bytes(columns, plotname="Transient Analysis", binary=True, points=None):
    """An ngspice raw plot of real data, the first column being the scale."""
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = [
        "Title: raw file written by the tests",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(values) if points is None else points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        return ("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes()
    body = ["Values:"]
    for index, row in enumerate(values):
        body.append(f" {index}\t{row[0]:.15e}")
        body += [f"\t{value:.15e}" for value in row[1:]]
        body.append("")
    return ("\n".join(header + body) + "\n").encode()


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def make_raw():
    return raw_bytes


@pytest.fixture
def corner(cases):
    """Parameters of one corner from the model's test case, with some values changed."""
    def make(name, **changes):
        data = json.loads((cases / "model_corner.json").read_text())
        data["corner"] = name
        data.update(changes)
        return data
    return make
