import json
import math

import pytest

from gomrail import ModelError, parameters
from gomrail.parameters import Parameters


def test_clamp_table_lookup(corner):
    table = Parameters(corner("typical"))
    assert table.dc_current(3.5, 4.5) == pytest.approx(1e-9 * math.exp(5.2 * 3.5), rel=1e-9)
    assert table.dc_current(4.5, 3.5) == pytest.approx(1e-9 * math.exp(5.2 * 3.5), rel=1e-9)


def test_save_and_load(tmp_path, corner):
    data = corner("typical")
    parameters.save(data, tmp_path / "run" / "model.json", tmp_path / "model" / "typical.json")
    assert json.loads((tmp_path / "run" / "model.json").read_text()) == data
    assert parameters.load(tmp_path / "model" / "typical.json").corner == "typical"


def test_corners_in_name_order(tmp_path, corner):
    for name in ("ss", "ff"):
        parameters.save(corner(name), tmp_path / f"{name}.json")
    assert [table.corner for table in parameters.load_corners(tmp_path)] == ["ff", "ss"]


# MISSING OR GARBLED

def test_no_parameter_files(tmp_path):
    with pytest.raises(ModelError, match="run `make model` first"):
        parameters.load_corners(tmp_path / "empty")


@pytest.mark.parametrize("name, cause", [
    ("model_garbled.json", "is not valid JSON"),
    ("model_missing.json", "has no c_rail_f"),
])
def test_bad_parameter_file(tmp_path, cases, name, cause):
    (tmp_path / "tt.json").write_text((cases / name).read_text())
    with pytest.raises(ModelError) as caught:
        parameters.load_corners(tmp_path)
    assert cause in str(caught.value)


def test_unreadable_parameter_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("change, cause", [
    ({"c_rail_f": "13p"}, "c_rail_f is '13p', not a finite number"),
    ({"c_gate_f": -1e-12}, "must be positive"),
    ({"clamp_a": [[1.0, 2.0]]}, "clamp_a has shape (1, 2)"),
    ({"table_v": [0.0, 2.0, 1.0]}, "table_v is not a rising axis"),
    ({"corner": ""}, "not a name"),
    ({"leak": {"prefactor_a": math.nan, "exponent": 0.0, "activation_ev": 0.5}}, "leak.prefactor_a is nan"),
    ({"leak": {"prefactor_a": 0.04, "activation_ev": 0.5}}, "has no leak.exponent"),
    ({"stress": {"ramp_s": [1e-5], "device_v": [1.6]}}, "stress.ramp_s has shape (1,)"),
])
def test_garbled_values(corner, change, cause):
    with pytest.raises(ModelError) as caught:
        Parameters(corner("typical", **change), "tt.json")
    assert cause in str(caught.value)
