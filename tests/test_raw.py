import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from gomrail.raw import RawError, read_raw

STEP = {"time": [0.0, 1e-9, 2e-9], "v(A)": [0.0, 1.25, -3.5], "i(V1)": [1e-3, 0.0, -2e-3]}


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    """Both raw files of the divider deck, written by ngspice in a scratch folder."""
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(CASES / "divider.sp", folder)
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


@pytest.mark.parametrize("name", ["divider_binary.raw", "divider_ascii.raw"])
def test_ngspice_files(divider, name):
    plot = read_raw(divider / name)
    assert plot.name == "DC transfer characteristic"
    assert list(plot.vectors) == ["v-sweep", "in", "mid", "i(vin)"]
    assert plot.scale_name == "v-sweep"
    np.testing.assert_allclose(plot.scale, [0.0, 1.0, 2.0], atol=1e-12)
    np.testing.assert_allclose(plot.vectors["mid"], [0.0, 0.75, 1.5], atol=1e-12)
    np.testing.assert_allclose(plot.vectors["i(vin)"], [0.0, -0.25e-3, -0.5e-3], atol=1e-12)


@pytest.mark.parametrize("binary", [True, False])
def test_known_values(tmp_path, make_raw, binary):
    path = tmp_path / "step.raw"
    path.write_bytes(make_raw(STEP, binary=binary))
    plot = read_raw(path)
    assert plot.scale_name == "time"
    assert list(plot.vectors) == ["time", "a", "i(v1)"]
    assert plot.vectors["a"].tolist() == [0.0, 1.25, -3.5]
    assert plot.vectors["i(v1)"].tolist() == [1e-3, 0.0, -2e-3]


@pytest.mark.parametrize("binary", [True, False])
def test_second_plot(tmp_path, make_raw, binary):
    path = tmp_path / "two.raw"
    operating = {"v(v-sweep)": [3.3], "v(a)": [1.5]}
    path.write_bytes(make_raw(operating, "DC transfer characteristic", binary) + make_raw(STEP, binary=binary))
    assert read_raw(path).vectors["a"].tolist() == [1.5]
    assert read_raw(path, 1).vectors["a"].tolist() == [0.0, 1.25, -3.5]
    assert read_raw(path, "transient analysis").scale_name == "time"
    with pytest.raises(RawError, match="no plot named"):
        read_raw(path, "AC Analysis")


def test_truncated(tmp_path, divider):
    path = tmp_path / "cut.raw"
    path.write_bytes((divider / "divider_binary.raw").read_bytes()[:-4])
    with pytest.raises(RawError, match="declares 3 points"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("points", [2, 4])
def test_wrong_point_count(tmp_path, make_raw, binary, points):
    path = tmp_path / "count.raw"
    path.write_bytes(make_raw(STEP, binary=binary, points=points))
    with pytest.raises(RawError, match=f"declares {points} points"):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_no_data_section(tmp_path, make_raw):
    path = tmp_path / "header.raw"
    path.write_bytes(make_raw(STEP).split(b"Binary:")[0])
    with pytest.raises(RawError, match="without a Binary: or Values:"):
        read_raw(path)


def test_no_variables(tmp_path):
    path = tmp_path / "bare.raw"
    path.write_text("Plotname: Transient Analysis\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nValues:\n 0\t1.0\n")
    with pytest.raises(RawError, match="no Variables:"):
        read_raw(path)


def test_complex(tmp_path, make_raw):
    path = tmp_path / "ac.raw"
    path.write_bytes(make_raw(STEP, binary=False).replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(RawError, match="only real data"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_nan(tmp_path, make_raw, binary):
    path = tmp_path / "nan.raw"
    path.write_bytes(make_raw({"time": [0.0, 1e-9], "v(a)": [1.0, float("nan")]}, binary=binary))
    with pytest.raises(RawError, match=r"v\(a\) is nan at point 1"):
        read_raw(path)


def test_garbled_value(tmp_path, make_raw):
    path = tmp_path / "garbled.raw"
    path.write_bytes(make_raw(STEP, binary=False).replace(b"1.250000000000000e+00", b"1.25volts"))
    with pytest.raises(RawError, match="not a number"):
        read_raw(path)
