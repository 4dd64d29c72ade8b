import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from gomrail.stress import main

ROOT = pathlib.Path(__file__).parents[1]
TIMES = [0.0, 1e-6, 1.5e-6, 2e-6, 3e-6]
T_MID = 1.5e-6


def operating(**volts):
    return {"v(v-sweep)": [3.3]} | {f"v({net})": [value] for net, value in volts.items()}


def steady(**volts):
    return {"time": TIMES} | {f"v({net})": value if isinstance(value, list) else [value] * len(TIMES)
                              for net, value in volts.items()}


def measure(folder, make_raw, capsys, deck, op, tran, split=f"t_mid = {T_MID:.10e}\n"):
    (folder / "wake_op.raw").write_bytes(make_raw(op, "DC transfer characteristic"))
    (folder / "wake_tran.raw").write_bytes(make_raw(tran))
    (folder / "wake_split.txt").write_text(split)
    code = main(["--dir", str(folder), "--deck", str(deck)])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, out, err


# KNOWN ANSWERS

@pytest.mark.parametrize("drain, gate, source, volts, pair", [
    (3.0, 1.2, 0.5, 2.5, "drain-source"),
    (2.0, 0.0, 1.9, 2.0, "gate-drain"),
    (0.5, 1.6, 0.4, 1.6, "gate-bulk"),
    (0.8, -0.7, 1.0, 1.7, "gate-source"),
])
def test_one_device(tmp_path, make_raw, capsys, cases, drain, gate, source, volts, pair):
    nets = {"d": drain, "g": gate, "s": source}
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_one.sp", operating(**nets), steady(**nets))
    assert code == 0
    assert figures == {"stress_v": pytest.approx(volts, abs=1e-4), "down_stress_v": pytest.approx(volts, abs=1e-4)}
    assert f"worst stress: xn {pair} {volts:.4f} V at the operating point" in out
    assert f"worst down stress: xn {pair} {volts:.4f} V at 2 us" in out


# WORST OF TWO

@pytest.mark.parametrize("a, b, name", [(1.9, 1.5, "xa"), (1.5, 1.9, "xb")])
def test_worst_device(tmp_path, make_raw, capsys, cases, a, b, name):
    nets = {"da": a, "ga": 0.4, "db": b, "gb": 0.4}
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_two.sp", operating(**nets), steady(**nets))
    assert code == 0 and figures["stress_v"] == pytest.approx(1.9, abs=1e-4)
    assert f"worst stress: {name} drain-source 1.9000 V" in out


@pytest.mark.parametrize("at_op, in_tran, where", [
    (1.9, 1.7, "at the operating point"),
    (1.7, 1.9, "at 1 us"),
])
def test_operating_point_against_transient(tmp_path, make_raw, capsys, cases, at_op, in_tran, where):
    op = operating(da=at_op, ga=0.4, db=1.0, gb=0.4)
    tran = steady(da=[1.0, in_tran, 1.0, 1.0, 1.0], ga=0.4, db=1.0, gb=0.4)
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_two.sp", op, tran)
    assert code == 0 and figures["stress_v"] == pytest.approx(1.9, abs=1e-4)
    assert f"worst stress: xa drain-source 1.9000 V {where}" in out


def test_split(tmp_path, make_raw, capsys, cases):
    op = operating(da=1.0, ga=0.4, db=1.0, gb=0.4)
    tran = steady(da=[1.0, 1.2, 1.7, 1.0, 1.0], ga=0.4, db=[1.0, 1.0, 1.0, 2.1, 1.0], gb=0.4)
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_two.sp", op, tran)
    assert code == 0
    assert figures == {"stress_v": pytest.approx(1.7, abs=1e-4), "down_stress_v": pytest.approx(2.1, abs=1e-4)}
    assert "worst stress: xa drain-source 1.7000 V at 1.5 us" in out
    assert "worst down stress: xb drain-source 2.1000 V at 2 us" in out


# KIT DEVICES

@pytest.mark.parametrize("drain, source, volts, name", [(1.7, 0.5, 1.7, "xn"), (0.5, 1.9, 1.9, "xp")])
def test_each_kind_of_cell_device(tmp_path, make_raw, capsys, cases, drain, source, volts, name):
    nets = {"d": drain, "g": 0.3, "s": source, "top": 5.0}
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_kinds.sp", operating(**nets), steady(**nets))
    assert code == 0 and figures["stress_v"] == pytest.approx(volts, abs=1e-4)
    assert f"worst stress: {name} drain-source {volts:.4f} V" in out
    assert "measured 2 of 2 MOS devices, and 7 kit passives left out" in out


def test_unknown_kit_device(tmp_path, make_raw, capsys, cases):
    nets = {"d": 1.0, "g": 0.4}
    code, figures, out, err = measure(tmp_path, make_raw, capsys, cases / "stress_unknown.sp", operating(**nets), steady(**nets))
    assert code == 1 and not out
    assert "xvar is a sky130_fd_pr__cap_var_lvt" in err


# FAILURES

def test_missing_net(tmp_path, make_raw, capsys, cases):
    nets = {"da": 1.0, "ga": 0.4, "gb": 0.4}
    code, figures, _, err = measure(tmp_path, make_raw, capsys, cases / "stress_two.sp", operating(**nets), steady(**nets))
    assert code == 1 and not figures
    assert "measured 1 of the 2 MOS devices" in err and "xb drain net db" in err


@pytest.mark.parametrize("name", ["run.sp", "wake_op.raw", "wake_tran.raw", "wake_split.txt"])
def test_missing_file(tmp_path, make_raw, capsys, cases, name):
    nets = {"d": 1.0, "g": 0.0, "s": 0.0}
    shutil.copy(cases / "stress_one.sp", tmp_path / "run.sp")
    (tmp_path / "wake_op.raw").write_bytes(make_raw(operating(**nets)))
    (tmp_path / "wake_tran.raw").write_bytes(make_raw(steady(**nets)))
    (tmp_path / "wake_split.txt").write_text(f"t_mid = {T_MID}\n")
    (tmp_path / name).unlink()
    assert main(["--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert not out and "cannot read" in err and name in err


def test_no_mos(tmp_path, make_raw, capsys, cases):
    nets = {"mid": 1.0}
    code, figures, _, err = measure(tmp_path, make_raw, capsys, cases / "netlist_no_mos.sp", operating(**nets), steady(**nets))
    assert code == 1 and not figures and "holds no MOS device" in err


@pytest.mark.parametrize("split, cause", [
    ("t_mid 1.5e-6\n", "does not hold one line"),
    ("t_mid = soon\n", "does not hold one line"),
    ("t_mid = 3e-6\n", "no point after t_mid"),
])
def test_bad_split(tmp_path, make_raw, capsys, cases, split, cause):
    nets = {"d": 1.0, "g": 0.0, "s": 0.0}
    code, figures, _, err = measure(tmp_path, make_raw, capsys, cases / "stress_one.sp", operating(**nets), steady(**nets), split)
    assert code == 1 and not figures and cause in err


# THROUGH NGSPICE

def test_kit_devices(tmp_path, cases):
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.path.isfile(f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"), f"no sky130A kit under {pdk_root}"

    deck = (cases / "stress_kit.sp").read_text().replace("/opt/pdk/", f"{pdk_root}/")
    (tmp_path / "run.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "-D", "ngbehavior=hsa", "-D", "num_threads=1", "run.sp"],
                   cwd=tmp_path, check=True, capture_output=True, timeout=120)

    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "gomrail.stress"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["stress_v"]) == pytest.approx(1.6, abs=1e-3)
    assert float(figures["down_stress_v"]) == pytest.approx(1.9, abs=1e-3)
    assert "worst stress: xp drain-source" in done.stdout
    assert "worst down stress: xn drain-source 1.9000 V at 2.1 us" in done.stdout
