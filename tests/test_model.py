import json
import math
import re

import numpy as np
import pytest

from gomrail import blocks, model

TLP_STEP = 0.1e-9


def run(capsys, *words):
    code = model.main([str(word) for word in words])
    out, err = capsys.readouterr()
    return code, out, err


def corner(cases, name, **changes):
    data = json.loads((cases / "model_corner.json").read_text())
    data["corner"] = name
    for key, value in changes.items():
        data[key] = value
    return data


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

    resistance = model.R_HBM + model.R_BUS + load
    alpha = resistance / (2 * model.L_HBM)
    omega = 1 / math.sqrt(model.L_HBM * model.C_HBM)
    fast, slow = -alpha - math.sqrt(alpha ** 2 - omega ** 2), -alpha + math.sqrt(alpha ** 2 - omega ** 2)
    times = np.linspace(0, model.HBM_END, 20001)
    charge = 2 * model.VOLTS_PER_KV
    current = charge / (model.L_HBM * (slow - fast)) * (np.exp(slow * times) - np.exp(fast * times))
    expected = (model.R_BUS + load) * current.max()

    assert result.peak == pytest.approx(expected, rel=0.01)
    assert result.time[np.argmax(result.pad)] == pytest.approx(times[np.argmax(current)], rel=0.01)
    assert result.pad[-1] == pytest.approx((model.R_BUS + load) * current[-1], rel=0.01)


def test_gate_follows_coupling():
    result = model.discharge(2, lambda rail, gate: rail / 10.0, c_rail=1e-12, coupling=0.25)
    rail = result.pad - model.R_BUS * result.current
    assert np.allclose(result.gate, 0.25 * rail, atol=1e-4)


# CLAMP I-V

def test_clamp_table_and_tlp_scale(cases):
    data = corner(cases, "typical")
    data["tlp"]["current_a"][0] *= 1.0
    data["tlp"]["current_a"][-1] *= 3.0
    parameters = model.Parameters(data)

    assert parameters.dc_current(3.5, 4.5) == pytest.approx(1e-9 * math.exp(5.2 * 3.5), rel=1e-9)
    assert parameters.dc_current(4.5, 3.5) == pytest.approx(1e-9 * math.exp(5.2 * 3.5), rel=1e-9)
    assert parameters.scale == pytest.approx([1.0, 1.0, 1.0, 3.0])
    assert parameters.clamp_current(4.5, 10.0) == pytest.approx(2.0 * 1e-9 * math.exp(5.2 * 4.5), rel=1e-9)
    assert parameters.clamp_current(7.0, 10.0) == pytest.approx(3.0 * 1e-9 * math.exp(5.2 * 7.0), rel=1e-9)
    assert parameters.clamp_current(1.0, 10.0) == pytest.approx(1e-9 * math.exp(5.2), rel=1e-9)


# TLP RECORD

def tlp_record(levels, pad_of_current, ripple=(), spike=(), period=1e-6, rise=10e-9, width=100e-9, cut=None):
    times = np.arange(0, len(levels) * period + TLP_STEP / 2, TLP_STEP)
    source = np.zeros_like(times)
    current = np.zeros_like(times)
    pad = np.zeros_like(times)
    gate = np.zeros_like(times)
    for index, level in enumerate(levels):
        start = index * period + 100e-9
        shape = np.interp(times, [start, start + rise, start + rise + width, start + 2 * rise + width], [0, 1, 1, 0],
                          left=0, right=0)
        source += model.R_LINE * level * shape
        current += level * shape
        pad += pad_of_current(level) * shape
        gate += 0.9 * pad_of_current(level) * shape
        if index in ripple:
            inside = shape == 1
            pad[inside] += ripple[index] / 2 * np.cos(2 * np.pi * 0.5e9 * (times[inside] - start))
        if index in spike:
            pad += spike[index] * np.exp(-((times - start - rise) / 1e-9) ** 2)
    if cut is not None:
        keep = times <= cut
        times, source, pad, current, gate = (array[keep] for array in (times, source, pad, current, gate))
    return times, source, pad, current, gate


def write_record(path, record):
    times = record[0]
    columns = []
    for vector in record[1:]:
        columns += [times, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def test_tlp_figures(tmp_path, capsys):
    record = tlp_record([0.5, 1.0, 2.0], lambda level: 2.0 + 2.0 * level, ripple={1: 0.010}, spike={2: 0.5})
    code, out, err = run(capsys, "tlp", write_record(tmp_path / "tlp.dat", record), "--pulses", 3)
    assert code == 0, err
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert figures["v_1p3a_v"] == pytest.approx(4.6, abs=1e-3)
    assert figures["v_2_v"] == pytest.approx(4.0, abs=1e-3)
    assert figures["i_3_a"] == pytest.approx(2.0, abs=1e-4)
    assert figures["level_1_a"] == pytest.approx(0.5, abs=1e-6)
    assert figures["ring_2_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["ring_max_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["ring_1_mv"] < 0.01
    assert figures["overshoot_3_v"] == pytest.approx(0.5, abs=0.01)
    assert figures["overshoot_1_v"] < 1e-3
    assert figures["rest_max_v"] < 1e-9


def test_tlp_window_is_late_in_the_pulse():
    record = tlp_record([1.0], lambda level: 3.0)
    times, source, pad, current, gate = record
    pad = pad + np.where((times > 150e-9) & (times < 170e-9), 1.0, 0.0)
    pad = pad + np.where((times > 180e-9) & (times < 206e-9), 1.0, 0.0)
    late = model.tlp_pulses(times, source, pad, current, gate, 1)[0]
    assert late.pad == pytest.approx(4.0, abs=1e-3)
    assert late.window[0] == pytest.approx(105e-9 + 0.7 * 110e-9, abs=0.2e-9)
    assert late.window[1] == pytest.approx(105e-9 + 0.9 * 110e-9, abs=0.2e-9)


@pytest.mark.parametrize("record, pulses, cause", [
    (tlp_record([0.5, 1.0, 2.0], lambda level: 3 + level), 4, "holds 3 pulses, expected 4"),
    (tlp_record([0.5, 1.0, 2.0], lambda level: 3 + level, cut=2.15e-6), 3, "last pulse is cut"),
    (tlp_record([0.5, 1.0], lambda level: 3 + level), 2, "1.3 A lies outside"),
    (tlp_record([2.0, 1.0, 0.5], lambda level: 3 + level), 3, "does not rise from level to level"),
])
def test_tlp_failures(tmp_path, capsys, record, pulses, cause):
    code, out, err = run(capsys, "tlp", write_record(tmp_path / "tlp.dat", record), "--pulses", pulses)
    assert code == 1 and not out and cause in err


def test_tlp_short_gap(tmp_path, capsys):
    times, source, pad, current, gate = tlp_record([0.5, 1.0, 2.0], lambda level: 3 + level)
    gate = gate + np.where(times > 1.05e-6, 0.2, 0.0)
    code, out, err = run(capsys, "tlp", write_record(tmp_path / "tlp.dat", (times, source, pad, current, gate)),
                         "--pulses", 3)
    assert code == 1 and "gaps are too short" in err


@pytest.mark.parametrize("text, cause", [
    ("", "holds no data"),
    ("0 1 0 1\n1e-9 2 1e-9\n", "cannot read"),
    ("0 1 0 1 0 1 0 1\n1e-9 nan 1e-9 1 1e-9 1 1e-9 1\n", "not finite"),
])
def test_tlp_garbled_record(tmp_path, capsys, text, cause):
    path = tmp_path / "tlp.dat"
    path.write_text(text)
    code, out, err = run(capsys, "tlp", path, "--pulses", 1)
    assert code == 1 and not out and cause in err


def test_tlp_missing_record(tmp_path, capsys):
    code, out, err = run(capsys, "tlp", tmp_path / "absent.dat", "--pulses", 1)
    assert code == 1 and "cannot read" in err


# FITS

@pytest.mark.parametrize("exponent", [0.0, 3.0])
def test_leakage_fit(exponent):
    temps = np.array([0, 27, 55, 85])
    kelvin = temps + model.KELVIN
    currents = 0.04 * (kelvin / 300) ** exponent * np.exp(-0.48 / (model.BOLTZMANN_EV * kelvin))
    prefactor, power, activation, error = model.fit_leakage(temps, currents)
    assert prefactor == pytest.approx(0.04, rel=1e-6)
    assert power == pytest.approx(exponent, abs=1e-6)
    assert activation == pytest.approx(0.48, rel=1e-6)
    assert error < 1e-9


def test_leakage_fit_error():
    *_, error = model.fit_leakage([0, 27, 55, 85], [1e-9, 2e-9, 1e-9, 2e-9])
    assert error > 0.2


@pytest.mark.parametrize("temps, currents, cause", [
    ([0, 27, 85], [1e-9, 2e-9, 3e-9], "four or more temperatures"),
    ([0, 27, 55, 85], [1e-9, 0.0, 3e-9, 4e-9], "not positive"),
])
def test_leakage_fit_refuses(temps, currents, cause):
    with pytest.raises(model.ModelError) as caught:
        model.fit_leakage(temps, currents)
    assert cause in str(caught.value)


def test_trigger_fit():
    step = 10e-12
    times = np.arange(0, 5e-9, step)
    rail = np.minimum(times / 1e-9, 1.0) * 4.0
    current = 13e-12 * np.gradient(rail, times)
    drive = lambda rail, gate: 2e-3 * (rail - gate)
    gate = np.zeros_like(times)
    for j in range(1, len(times)):
        lifted = gate[j - 1] + 0.3 * (rail[j] - rail[j - 1])
        gate[j] = lifted + step * drive(rail[j], lifted) / 6e-12
    c_rail, coupling, c_gate, rms = model.fit_trigger(times, rail, current, gate, drive, step)
    assert c_rail == pytest.approx(13e-12, rel=0.02)
    assert coupling == pytest.approx(0.3, rel=1e-3)
    assert c_gate == pytest.approx(6e-12, rel=1e-3)


def test_drv_coupling_fit():
    ramp, tau, gain = 1e-6, 0.5e-6, 1.3e-7
    times = np.linspace(0, 4e-6, 4001)
    slope = 3.3 / ramp
    rail = np.minimum(times * slope, 3.3)
    end = gain * slope * (1 - math.exp(-ramp / tau))
    gate = np.where(times <= ramp, gain * slope * (1 - np.exp(-times / tau)), end * np.exp(-(times - ramp) / tau))
    assert model.fit_drv_coupling(times, rail, gate, ramp) == pytest.approx((gain, tau), rel=1e-3)


# SUPPLY RAMP

def test_ramp_displacement_current(cases):
    data = corner(cases, "typical", drv_coupling={"gain_s": 0.0, "tau_s": 5e-7})
    data["transfer"]["drv_v"] = np.zeros((3, 3)).tolist()
    parameters = model.Parameters(data)
    assert model.ramp_current(parameters, 10e-6) == pytest.approx(13e-12 * 0.33e6 + 1e-9 * math.exp(0), rel=1e-3)


def test_shortest_ramp_by_current(cases):
    data = corner(cases, "typical", c_rail_f=1e-9, drv_coupling={"gain_s": 0.0, "tau_s": 5e-7})
    data["transfer"]["drv_v"] = np.zeros((3, 3)).tolist()
    shortest = model.shortest_ramp(model.Parameters(data))
    assert 3.3e-6 <= shortest <= 3.3e-6 * 1.06


def test_shortest_ramp_by_stress(cases):
    data = corner(cases, "typical", stress={"ramp_s": [1e-5, 2e-6], "device_v": [1.70, 1.78]})
    parameters = model.Parameters(data)
    slope_at_limit = 0.33e6 + (1.98 - 1.70) / (0.08 / (1.65e6 - 0.33e6))
    assert float(parameters.stress(3.3 / slope_at_limit)) == pytest.approx(1.98, abs=1e-9)
    shortest = model.shortest_ramp(parameters)
    assert 3.3 / slope_at_limit <= shortest <= 3.3 / slope_at_limit * 1.06


# WORST CORNER

@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_sweep_worst(tmp_path, capsys, cases, order):
    corners = {"weak": scaled_clamp(corner(cases, "weak"), 0.25), "strong": corner(cases, "strong")}
    folder = write_corners(tmp_path / "parameters", *(corners[name] for name in order))
    code, out, err = run(capsys, "sweep", "--kv", "1", "--dir", folder, "--csv", tmp_path / "sweep.csv")
    assert code == 0, err
    assert "worst at 1 kV: weak" in out
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0].startswith("corner,kv,model_peak_v") and len(lines) == 3


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_sweep_past_the_table(tmp_path, capsys, cases, order):
    corners = {"weak": scaled_clamp(corner(cases, "weak"), 1e-6), "strong": corner(cases, "strong")}
    folder = write_corners(tmp_path / "parameters", *(corners[name] for name in order))
    code, out, err = run(capsys, "sweep", "--kv", "2", "--dir", folder, "--csv", tmp_path / "sweep.csv")
    assert code == 0, err
    assert "worst at 2 kV: weak, over 10 V" in out
    assert "not held by the channels alone" in out
    rows = [line.split(",") for line in (tmp_path / "sweep.csv").read_text().splitlines()]
    weak = next(row for row in rows if row[0] == "weak")
    assert weak[2] == "" and weak[-1] == "over 10 V"


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_leak_worst(tmp_path, capsys, cases, order):
    leaks = {name: {"prefactor_a": prefactor, "exponent": 0.0, "activation_ev": 0.48}
             for name, prefactor in (("cold", 0.04), ("hot", 0.4))}
    folder = write_corners(tmp_path / "parameters", *(corner(cases, name, leak=leaks[name]) for name in order))
    code, out, err = run(capsys, "leak", "--temps", "0:85:85", "--dir", folder)
    assert code == 0, err
    assert "worst at 0 C: hot" in out and "worst at 85 C: hot" in out
    expected = 0.4 * math.exp(-0.48 / (model.BOLTZMANN_EV * (85 + model.KELVIN))) * 1e6
    assert f"{expected:.4g}" in out


@pytest.mark.parametrize("order", [("quiet", "touchy"), ("touchy", "quiet")])
def test_ramp_worst(tmp_path, capsys, cases, order):
    stresses = {"quiet": [1.60, 1.62], "touchy": [1.70, 1.78]}
    folder = write_corners(tmp_path / "parameters", *(
        corner(cases, name, stress={"ramp_s": [1e-5, 2e-6], "device_v": stresses[name]}) for name in order))
    code, out, err = run(capsys, "ramp", "--ramps", "1", "10", "--dir", folder)
    assert code == 0, err
    assert "worst: touchy" in out


def test_transistor_figure_in_sweep(tmp_path, capsys, cases):
    folder = write_corners(tmp_path / "parameters", corner(cases, "typical"))
    code, out, _ = run(capsys, "sweep", "--kv", "4", "--dir", folder)
    assert code == 0
    row = next(line for line in out.splitlines() if line.strip().startswith("typical"))
    assert row.split()[6] == "7"


# MISSING OR GARBLED PARAMETERS

@pytest.mark.parametrize("command", ["sweep", "ramp", "leak"])
def test_no_parameters(tmp_path, capsys, command):
    code, out, err = run(capsys, command, "--dir", tmp_path / "empty")
    assert code == 1 and not out and "no model parameters" in err


@pytest.mark.parametrize("name, cause", [
    ("model_garbled.json", "is not valid JSON"),
    ("model_missing.json", "has no c_rail_f"),
])
def test_bad_parameter_file(tmp_path, capsys, cases, name, cause):
    folder = tmp_path / "parameters"
    folder.mkdir()
    (folder / "tt.json").write_text((cases / name).read_text())
    code, out, err = run(capsys, "sweep", "--kv", "2", "--dir", folder)
    assert code == 1 and not out and cause in err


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
def test_garbled_values(cases, change, cause):
    data = corner(cases, "typical", **change)
    with pytest.raises(model.ModelError, match=None) as caught:
        model.Parameters(data, "tt.json")
    assert cause in str(caught.value)


def test_two_files_for_one_corner(tmp_path, capsys, cases):
    folder = write_corners(tmp_path / "parameters", corner(cases, "tt"), corner(cases, "tt"))
    code, _, err = run(capsys, "leak", "--dir", folder)
    assert code == 1 and "two parameter files for one corner" in err


@pytest.mark.parametrize("words, cause", [
    (["--kv", "two"], "is not a number"),
    (["--kv", "8:1:1"], "not a rising"),
])
def test_bad_levels(tmp_path, capsys, cases, words, cause):
    folder = write_corners(tmp_path / "parameters", corner(cases, "typical"))
    code, _, err = run(capsys, "sweep", *words, "--dir", folder)
    assert code == 1 and cause in err


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code, out, err = run(capsys, "bench")
    assert code == 1 and not out and "SIGNOFF_HEADER" in err


# BLOCK DECKS

def test_bench_deck_rewritten(cases):
    text = blocks.from_bench(cases / "model_bench.sp", "/run/header.spice", "/run/cells.spice",
                             {"kv": "4", "rise": "1n"}, "wrdata hbm.dat v(pad)\n")
    assert text.startswith("* hbm: a deck")
    assert ".include /run/header.spice\n.include /run/cells.spice\n.include macro.spice" in text
    assert "../cells/gomrail.spice" not in text
    assert re.search(r"^\.param kv=4 rise=1n$", text, re.MULTILINE)
    assert ".param vcharge={kv*1070}" in text
    assert "wrdata hbm.dat v(pad)\n.endc" in text


@pytest.mark.parametrize("deck, params, cause", [
    ("* deck\nvsup a 0 1\n.control\nrun\n.endc\n", {}, "does not include the cells exactly once"),
    ("* deck\n.include ../cells/gomrail.spice\n.param kv=2\n", {"rise": "1n"}, "sets .param rise 0 times"),
])
def test_bench_deck_refused(tmp_path, deck, params, cause):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    with pytest.raises(model.MeasureError) as caught:
        blocks.from_bench(path, "h", "n", params)
    assert cause in str(caught.value)


def test_wrdata_scales_must_agree(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1e-9 1 2e-9 2\n")
    with pytest.raises(model.MeasureError, match="does not repeat one scale"):
        blocks.read_wrdata(path, 2)


def test_sweep_grid():
    inner, outer = np.array([0.0, 0.5, 1.0]), np.array([0.0, 2.0])
    scale = np.tile(inner, 2)
    values = np.arange(6.0)
    assert blocks.grid(scale, values, inner, outer).tolist() == [[0, 1, 2], [3, 4, 5]]
    with pytest.raises(model.MeasureError, match="is not 2 sweeps of 3"):
        blocks.grid(scale[:-1], values[:-1], inner, outer)


@pytest.mark.parametrize("text, cause", [
    ("* corner\n.option seed=1\n.temp 0\n.param vdd=3.6\n", None),
    ("* corner\n.option seed=1\n", "sets .temp 0 times"),
    ("* corner\n.temp 0\n.temp 85\n", "sets .temp 2 times"),
])
def test_header_temperature(tmp_path, text, cause):
    header = tmp_path / "header.spice"
    header.write_text(text)
    if cause is None:
        assert blocks.header_at(header, 55) == "* corner\n.option seed=1\n.temp 55\n.param vdd=3.6\n"
    else:
        with pytest.raises(model.MeasureError, match=cause):
            blocks.header_at(header, 55)
