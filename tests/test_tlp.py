import numpy as np
import pytest

from gomrail import ModelError, blocks, model, tlp

TLP_STEP = 0.1e-9


def run(capsys, *words):
    code = model.main([str(word) for word in words])
    out, err = capsys.readouterr()
    return code, out, err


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
        source += tlp.R_LINE * level * shape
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


# KNOWN ANSWERS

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


def test_rail_behind_the_bus():
    times, source, pad, current, gate = tlp_record([2.0], lambda level: 5.0)
    pulse, = tlp.pulses(times, source, pad, current, gate, 1)
    assert pulse.rail == pytest.approx(5.0 - 2.0 * blocks.tester().r_bus, abs=1e-3)
    assert tlp.points([pulse])["rail_v"] == [pulse.rail]


def test_tlp_window_is_late_in_the_pulse():
    times, source, pad, current, gate = tlp_record([1.0], lambda level: 3.0)
    pad = pad + np.where((times > 150e-9) & (times < 170e-9), 1.0, 0.0)
    pad = pad + np.where((times > 180e-9) & (times < 206e-9), 1.0, 0.0)
    late = tlp.pulses(times, source, pad, current, gate, 1)[0]
    assert late.pad == pytest.approx(4.0, abs=1e-3)
    assert late.window[0] == pytest.approx(105e-9 + 0.7 * 110e-9, abs=0.2e-9)
    assert late.window[1] == pytest.approx(105e-9 + 0.9 * 110e-9, abs=0.2e-9)


# REFUSED RECORDS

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


# FITTED POINTS

def _pulse(rail, current):
    return tlp.Pulse(level=current, start=0.0, window=(0.0, 1.0), pad=rail, rail=rail, current=current,
                     gate=1.0, overshoot=0.0, ringing=0.0, rest=0.0)


def test_points_keep_every_level_of_a_rising_rail():
    found = [_pulse(2.5, 0.1), _pulse(2.6, 0.2), _pulse(3.0, 0.5)]
    assert tlp.points(found)["rail_v"] == [2.5, 2.6, 3.0]


def test_points_drop_the_levels_below_the_hold_s_knee():
    found = [_pulse(2.52, 0.05), _pulse(2.49, 0.15), _pulse(2.55, 0.35), _pulse(4.2, 1.2)]
    kept = tlp.points(found)
    assert kept["rail_v"] == [2.49, 2.55, 4.2]
    assert kept["current_a"] == [0.15, 0.35, 1.2]


def test_points_keep_only_the_top_after_a_late_fall():
    found = [_pulse(2.5, 0.1), _pulse(3.0, 0.5), _pulse(2.9, 1.0)]
    assert tlp.points(found)["current_a"] == [1.0]


def test_fitted_points_must_span_the_judged_level():
    found = [_pulse(2.52, 0.05), _pulse(2.49, 0.15), _pulse(4.2, 1.2), _pulse(4.6, 1.5)]
    assert tlp.fitted(found)["current_a"] == [0.15, 1.2, 1.5]
    with pytest.raises(ModelError, match="leave out 1.3 A"):
        tlp.fitted([_pulse(2.5, 0.1), _pulse(3.0, 0.5), _pulse(2.9, 1.0), _pulse(3.5, 1.2)])
    with pytest.raises(ModelError, match="leave out 1.3 A"):
        tlp.fitted([_pulse(4.0, 1.5), _pulse(3.9, 2.0), _pulse(4.4, 2.5)])
