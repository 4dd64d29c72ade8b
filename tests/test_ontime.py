import numpy as np
import pytest

from gomrail.ontime import main

END = 30e-6
STEP = 10e-9


def record(path, times, currents):
    np.savetxt(path, np.column_stack([times, currents]), fmt="%.8e")
    return path


def run(capsys, path, *options):
    code = main([str(path), "--end", str(END), *options])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    return code, figures, err


def breakpoints(points, end=END):
    """A current sampled every 10 ns, linear between (us, mA) corners."""
    times = np.arange(0.0, end + STEP / 2, STEP)
    corners_us, corners_ma = zip(*points)
    return times, np.interp(times * 1e6, corners_us, corners_ma)


# KNOWN ANSWERS

def test_exponential(tmp_path, capsys):
    times = np.arange(0.0, END + STEP / 2, STEP)
    path = record(tmp_path / "decay.txt", times, 100.0 * np.exp(-times / 1e-6))
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["on_time_us"] == pytest.approx(np.log(10.0), abs=1e-3)
    assert figures["peak_ma"] == pytest.approx(100.0, abs=1e-3)


def test_counts_from_the_step(tmp_path, capsys):
    path = record(tmp_path / "ramp.txt", *breakpoints([(0.0, 0.0), (1.0, 100.0), (3.0, 0.0), (30.0, 0.0)]))
    code, figures, _ = run(capsys, path)
    assert code == 0 and figures["on_time_us"] == pytest.approx(2.8, abs=1e-3)


def test_first_drop_out(tmp_path, capsys):
    corners = [(0.0, 0.0), (0.05, 100.0), (0.2, 100.0), (0.3, 10.0), (0.4, 2.0), (1.0, 2.0),
               (1.05, 80.0), (1.3, 80.0), (1.4, 10.0), (1.5, 0.0), (30.0, 0.0)]
    code, figures, _ = run(capsys, record(tmp_path / "refire.txt", *breakpoints(corners)))
    assert code == 0 and figures["on_time_us"] == pytest.approx(0.3, abs=1e-3)


# FAILURES

@pytest.mark.parametrize("corners, end, cause", [
    ([(0.0, 0.0), (0.1, 50.0), (30.0, 50.0)], END, "never falls below 10% of its peak"),
    ([(0.0, 0.0), (0.1, 15.0), (2.0, 0.0), (30.0, 0.0)], END, "never reaches 20 mA, peak 15 mA"),
    ([(0.0, 0.0), (0.1, 50.0), (2.0, 0.0), (20.0, 0.0)], 20e-6, "the record ends at 20 us"),
])
def test_named_cause(tmp_path, capsys, corners, end, cause):
    code, figures, err = run(capsys, record(tmp_path / "current.txt", *breakpoints(corners, end)))
    assert code == 1 and not figures and cause in err


def test_min_peak_option(tmp_path, capsys):
    path = record(tmp_path / "small.txt", *breakpoints([(0.0, 0.0), (0.1, 15.0), (2.0, 0.0), (30.0, 0.0)]))
    code, figures, _ = run(capsys, path, "--min-peak-ma", "10")
    assert code == 0 and figures["peak_ma"] == pytest.approx(15.0, abs=1e-3)


@pytest.mark.parametrize("text, cause", [
    (" 0.0 1.0\n 1e-8 nan\n", "line 2 holds a value that is not finite"),
    (" 0.0 1.0\n 1e-8 2.0\n 1e-8 3.0\n", "line 3: time 1e-08 s does not increase"),
    (" 0.0 1.0 2.0\n", "line 1 is not two numbers"),
])
def test_bad_record(tmp_path, capsys, text, cause):
    path = tmp_path / "current.txt"
    path.write_text(text)
    code, figures, err = run(capsys, path)
    assert code == 1 and not figures and cause in err


@pytest.mark.parametrize("name, cause", [
    ("ontime_garbled.txt", "line 3 is not two numbers"),
    ("ontime_empty.txt", "holds no data"),
    ("ontime_absent.txt", "cannot read"),
])
def test_bad_file(capsys, cases, name, cause):
    code, figures, err = run(capsys, cases / name)
    assert code == 1 and not figures and cause in err
