import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from gomrail import blocks, model
from gomrail.parameters import Parameters, specified_corners

ROOT = pathlib.Path(__file__).parents[1]


def run(capsys, *words):
    code = model.main([str(word) for word in words])
    out, err = capsys.readouterr()
    return code, out, err


def write_corners(folder, *corners):
    folder.mkdir(exist_ok=True)
    for index, data in enumerate(corners):
        (folder / f"{index}_{data['corner']}.json").write_text(json.dumps(data))
    return folder


def scaled_clamp(data, factor):
    data["clamp_a"] = (np.array(data["clamp_a"]) * factor).tolist()
    data["tlp"]["current_a"] = (np.array(data["tlp"]["current_a"]) * factor).tolist()
    return data


# HBM INTEGRATOR

def test_rlc_into_resistor():
    load = 10.0
    result = model.discharge(2, lambda rail, gate: rail / load, c_rail=1e-12)

    network = blocks.tester()
    resistance = network.r_hbm + network.r_bus + load
    alpha = resistance / (2 * network.l_hbm)
    omega = 1 / math.sqrt(network.l_hbm * network.c_hbm)
    fast, slow = -alpha - math.sqrt(alpha ** 2 - omega ** 2), -alpha + math.sqrt(alpha ** 2 - omega ** 2)
    times = np.linspace(0, model.HBM_END, 20001)
    charge = 2 * network.volts_per_kv
    current = charge / (network.l_hbm * (slow - fast)) * (np.exp(slow * times) - np.exp(fast * times))
    expected = (network.r_bus + load) * current.max()

    assert result.peak == pytest.approx(expected, rel=0.01)
    assert result.time[np.argmax(result.pad)] == pytest.approx(times[np.argmax(current)], rel=0.01)
    assert result.pad[-1] == pytest.approx((network.r_bus + load) * current[-1], rel=0.01)


def test_rlc_peak_from_the_bench():
    # 2 kV at 1070 V a kV into 1.5 kOhm and 7.5 uH gives about 1.3 A, 13 V across 10 Ohm
    result = model.discharge(2, lambda rail, gate: rail / 10.0, c_rail=1e-12)
    assert float(result.current.max()) == pytest.approx(1.3, rel=0.05)


def test_gate_follows_coupling():
    result = model.discharge(2, lambda rail, gate: rail / 10.0, c_rail=1e-12, coupling=0.25)
    rail = result.pad - blocks.tester().r_bus * result.current
    assert np.allclose(result.gate, 0.25 * rail, atol=1e-4)


# CLAMP I-V

def test_clamp_current_on_tlp_points(corner):
    data = corner("typical")
    data["tlp"]["current_a"][-1] *= 3.0
    parameters = Parameters(data)

    assert parameters.scale == pytest.approx([1.0, 1.0, 1.0, 3.0])
    assert model.clamp_current(parameters, 4.5, 10.0) == pytest.approx(2.0 * 1e-9 * math.exp(5.2 * 4.5), rel=1e-9)
    assert model.clamp_current(parameters, 7.0, 10.0) == pytest.approx(3.0 * 1e-9 * math.exp(5.2 * 7.0), rel=1e-9)
    assert model.clamp_current(parameters, 1.0, 10.0) == pytest.approx(1e-9 * math.exp(5.2), rel=1e-9)


# SUPPLY RAMP

def test_ramp_displacement_current(corner):
    data = corner("typical", drv_coupling={"gain_s": 0.0, "tau_s": 5e-7})
    data["transfer"]["drv_v"] = np.zeros((3, 3)).tolist()
    parameters = Parameters(data)
    assert model.ramp_current(parameters, 10e-6) == pytest.approx(13e-12 * 0.33e6 + 1e-9 * math.exp(0), rel=1e-3)


def test_shortest_ramp_by_current(corner):
    data = corner("typical", c_rail_f=1e-9, drv_coupling={"gain_s": 0.0, "tau_s": 5e-7})
    data["transfer"]["drv_v"] = np.zeros((3, 3)).tolist()
    shortest = model.shortest_ramp(Parameters(data))
    assert 3.3e-6 <= shortest <= 3.3e-6 * 1.06


def test_shortest_ramp_by_stress(corner):
    parameters = Parameters(corner("typical", stress={"ramp_s": [1e-5, 2e-6], "device_v": [1.70, 1.78]}))
    slope_at_limit = 0.33e6 + (1.98 - 1.70) / (0.08 / (1.65e6 - 0.33e6))
    assert float(model.ramp_stress(parameters, 3.3 / slope_at_limit)) == pytest.approx(1.98, abs=1e-9)
    shortest = model.shortest_ramp(parameters)
    assert 3.3 / slope_at_limit <= shortest <= 3.3 / slope_at_limit * 1.06


# STANDBY

def test_leakage_law(corner):
    parameters = Parameters(corner("typical", leak={"prefactor_a": 0.04, "exponent": 2.0, "activation_ev": 0.48}))
    kelvin = 85 + model.KELVIN
    expected = 0.04 * (kelvin / 300) ** 2 * math.exp(-0.48 / (model.BOLTZMANN_EV * kelvin))
    assert float(model.leakage(parameters, 85)) == pytest.approx(expected, rel=1e-9)


# WORST CORNER

@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_sweep_worst(tmp_path, capsys, corner, order):
    corners = {"weak": scaled_clamp(corner("weak"), 0.25), "strong": corner("strong")}
    folder = write_corners(tmp_path / "parameters", *(corners[name] for name in order))
    code, out, err = run(capsys, "sweep", "--kv", "1", "--dir", folder, "--csv", tmp_path / "sweep.csv", "--corners", *order)
    assert code == 0, err
    assert "worst at 1 kV: weak" in out
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0].startswith("corner,kv,model_peak_v") and len(lines) == 3


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_sweep_past_the_table(tmp_path, capsys, corner, order):
    corners = {"weak": scaled_clamp(corner("weak"), 1e-6), "strong": corner("strong")}
    folder = write_corners(tmp_path / "parameters", *(corners[name] for name in order))
    code, out, err = run(capsys, "sweep", "--kv", "2", "--dir", folder, "--csv", tmp_path / "sweep.csv", "--corners", *order)
    assert code == 0, err
    assert "worst at 2 kV: weak, over 10 V" in out
    assert "not held by the channels alone" in out
    rows = [line.split(",") for line in (tmp_path / "sweep.csv").read_text().splitlines()]
    weak = next(row for row in rows if row[0] == "weak")
    assert weak[2] == "" and weak[-1] == "over 10 V"


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_leak_worst(tmp_path, capsys, corner, order):
    leaks = {name: {"prefactor_a": prefactor, "exponent": 0.0, "activation_ev": 0.48}
             for name, prefactor in (("cold", 0.04), ("hot", 0.4))}
    folder = write_corners(tmp_path / "parameters", *(corner(name, leak=leaks[name]) for name in order))
    code, out, err = run(capsys, "leak", "--temps", "0:85:85", "--dir", folder, "--corners", *order)
    assert code == 0, err
    assert "worst at 0 C: hot" in out and "worst at 85 C: hot" in out
    expected = 0.4 * math.exp(-0.48 / (model.BOLTZMANN_EV * (85 + model.KELVIN))) * 1e6
    assert f"{expected:.4g}" in out


@pytest.mark.parametrize("order", [("quiet", "touchy"), ("touchy", "quiet")])
def test_ramp_worst(tmp_path, capsys, corner, order):
    stresses = {"quiet": [1.60, 1.62], "touchy": [1.70, 1.78]}
    folder = write_corners(tmp_path / "parameters", *(
        corner(name, stress={"ramp_s": [1e-5, 2e-6], "device_v": stresses[name]}) for name in order))
    code, out, err = run(capsys, "ramp", "--ramps", "1", "10", "--dir", folder, "--corners", *order)
    assert code == 0, err
    assert "worst: touchy" in out


def test_transistor_figure_in_sweep(tmp_path, capsys, corner):
    folder = write_corners(tmp_path / "parameters", corner("typical"))
    code, out, _ = run(capsys, "sweep", "--kv", "4", "--dir", folder, "--corners", "typical")
    assert code == 0
    row = next(line for line in out.splitlines() if line.strip().startswith("typical"))
    assert row.split()[6] == "7"


# COMMAND LINE

@pytest.mark.parametrize("command", ["sweep", "ramp", "leak"])
def test_no_parameters_names_the_make_target(tmp_path, capsys, command):
    code, out, err = run(capsys, command, "--dir", tmp_path / "empty")
    assert code == 1 and not out
    assert "no model parameters" in err and "run `make model` first" in err


@pytest.mark.parametrize("command", ["sweep", "ramp", "leak"])
def test_csv_into_a_missing_folder(tmp_path, capsys, corner, command):
    folder = write_corners(tmp_path / "parameters", corner("typical"))
    target = tmp_path / "absent" / "table.csv"
    code, out, err = run(capsys, command, "--dir", folder, "--csv", target, "--corners", "typical")
    assert code == 1 and not out
    assert f"cannot write {target}: the folder {target.parent} does not exist" in err


@pytest.mark.parametrize("words, cause", [
    (["--kv", "two"], "is not a number"),
    (["--kv", "8:1:1"], "not a rising"),
    (["--kv", "0"], "0 kV is not a discharge"),
])
def test_bad_levels(tmp_path, capsys, corner, words, cause):
    folder = write_corners(tmp_path / "parameters", corner("typical"))
    code, _, err = run(capsys, "sweep", *words, "--dir", folder, "--corners", "typical")
    assert code == 1 and cause in err


# CORNERS COVERED

FIVE = ["tt", "ss", "ff", "ff_rchigh", "ss_rclow"]


def test_five_corners_from_the_limits():
    assert specified_corners() == FIVE


@pytest.mark.parametrize("command, words", [("sweep", ["--kv", "4"]), ("ramp", ["--ramps", "10"]), ("leak", ["--temps", "27"])])
def test_missing_corners_refused(tmp_path, capsys, corner, command, words):
    folder = write_corners(tmp_path / "parameters", corner("tt"), corner("ss"))
    code, out, err = run(capsys, command, *words, "--dir", folder)
    assert code == 1 and not out
    assert "holds no parameters for ff, ff_rchigh, ss_rclow, so no worst" in err


@pytest.mark.parametrize("weak", ["tt", "ss_rclow"])
def test_worst_over_the_five(tmp_path, capsys, corner, weak):
    folder = write_corners(tmp_path / "parameters", *(
        scaled_clamp(corner(name), 0.25) if name == weak else corner(name) for name in FIVE))
    code, out, err = run(capsys, "sweep", "--kv", "1", "--dir", folder)
    assert code == 0, err
    assert f"worst at 1 kV: {weak}," in out
    assert [line.split()[0] for line in out.splitlines()[1:6]] == FIVE


def test_named_corners_only(tmp_path, capsys, corner):
    folder = write_corners(tmp_path / "parameters", corner("tt"), scaled_clamp(corner("ss"), 0.25))
    code, out, err = run(capsys, "sweep", "--kv", "1", "--dir", folder, "--corners", "tt")
    assert code == 0, err
    assert "worst at 1 kV: tt," in out and not any(line.startswith("ss ") for line in out.splitlines())
    code, _, err = run(capsys, "sweep", "--kv", "1", "--dir", folder, "--corners", "tt", "ff")
    assert code == 1 and "holds no parameters for ff," in err


def test_two_files_for_one_corner(tmp_path, capsys, corner):
    folder = write_corners(tmp_path / "parameters", corner("tt"), corner("tt"))
    code, _, err = run(capsys, "leak", "--dir", folder)
    assert code == 1 and "two parameter files for one corner" in err


def test_bench_needs_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "gomrail.model", "bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and not done.stdout and "SIGNOFF_HEADER" in done.stderr


def test_bench_only_from_the_command(capsys):
    code, out, err = run(capsys, "bench")
    assert code == 1 and not out and "python3 -m gomrail.model bench" in err


def test_equations_load_no_bench():
    done = subprocess.run([sys.executable, "-c", "import sys, gomrail.model; print(*sorted(sys.modules))"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    loaded = done.stdout.split()
    assert "gomrail.model" in loaded and "gomrail.model_bench" not in loaded and "gomrail.fits" not in loaded
