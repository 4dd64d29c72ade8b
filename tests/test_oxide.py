import pytest

from gomrail.oxide import main

TIMES = [0.0, 1e-9, 2e-9, 3e-9]


def transient(**volts):
    return {"time": TIMES} | {f"v({net})": value if isinstance(value, list) else [value] * len(TIMES)
                              for net, value in volts.items()}


def measure(folder, make_raw, capsys, deck, tran, *extra):
    (folder / "hbm_tran.raw").write_bytes(make_raw(tran))
    code = main([str(deck), str(folder / "hbm_tran.raw"), *extra])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, out, err


# KNOWN ANSWERS

@pytest.mark.parametrize("drain, gate, source, volts, pair", [
    (0.0, 3.2, 0.5, 3.2, "gate-drain"),
    (3.0, 2.8, -0.4, 3.2, "gate-source"),
    (2.9, 2.0, 2.5, 2.0, "gate-bulk"),
    (0.5, -2.6, 0.0, 3.1, "gate-drain"),
])
def test_one_device(tmp_path, make_raw, capsys, cases, drain, gate, source, volts, pair):
    nets = {"d": drain, "g": gate, "s": source}
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_one.sp", transient(**nets))
    assert code == 0 and figures == {"gate_stress_v": pytest.approx(volts, abs=1e-4)}
    assert f"worst gate stress: xn {pair} {volts:.4f} V at 0 ns" in out


def test_drain_source_left_out(tmp_path, make_raw, capsys, cases):
    nets = {"d": 5.0, "g": 1.0, "s": 0.0}
    code, figures, _, _ = measure(tmp_path, make_raw, capsys, cases / "stress_one.sp", transient(**nets))
    assert code == 0 and figures["gate_stress_v"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("a, b, name, nets", [
    (3.4, 2.5, "xa", "gate on ga, bulk on 0"),
    (2.5, 3.4, "xb", "gate on gb, bulk on 0"),
])
def test_worst_device(tmp_path, make_raw, capsys, cases, a, b, name, nets):
    tran = transient(da=0.0, ga=[0.0, a, 1.0, 0.0], db=0.0, gb=[0.0, 1.0, b, 0.0])
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_two.sp", tran)
    assert code == 0 and figures["gate_stress_v"] == pytest.approx(3.4, abs=1e-4)
    assert f"worst gate stress: {name} gate-" in out and f"3.4000 V at {1 if a > b else 2} ns" in out


def test_start(tmp_path, make_raw, capsys, cases):
    tran = transient(d=0.0, g=[4.0, 2.0, 2.5, 1.0], s=0.0)
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_one.sp", tran, "--start", "1e-9")
    assert code == 0 and figures["gate_stress_v"] == pytest.approx(2.5, abs=1e-4)
    assert "at 2 ns" in out


def test_figure_name(tmp_path, make_raw, capsys, cases):
    nets = {"d": 0.0, "g": 2.0, "s": 0.0}
    code, figures, _, _ = measure(tmp_path, make_raw, capsys, cases / "stress_one.sp", transient(**nets),
                                  "--name", "powered_gate_stress_v")
    assert code == 0 and figures == {"powered_gate_stress_v": pytest.approx(2.0, abs=1e-4)}


# KIT DEVICES

def test_each_kind_of_cell_device(tmp_path, make_raw, capsys, cases):
    code, figures, out, _ = measure(tmp_path, make_raw, capsys, cases / "stress_kinds.sp",
                                    transient(d=1.7, g=0.3, s=0.5, top=5.0))
    assert code == 0 and figures == {"gate_stress_v": pytest.approx(1.4, abs=1e-4)}
    assert "worst gate stress: xn gate-drain 1.4000 V" in out
    assert "measured 2 of 2 MOS devices, and 7 kit passives left out" in out


def test_unknown_kit_device(tmp_path, make_raw, capsys, cases):
    code, figures, out, err = measure(tmp_path, make_raw, capsys, cases / "stress_unknown.sp", transient(d=1.0, g=0.4))
    assert code == 1 and not out
    assert "xvar is a sky130_fd_pr__cap_var_lvt" in err


# FAILURES

def test_missing_net(tmp_path, make_raw, capsys, cases):
    code, figures, _, err = measure(tmp_path, make_raw, capsys, cases / "stress_two.sp",
                                    transient(da=1.0, ga=0.4, gb=0.4))
    assert code == 1 and not figures
    assert "measured 1 of the 2 MOS devices" in err and "xb drain net db" in err


def test_missing_raw(tmp_path, capsys, cases):
    assert main([str(cases / "stress_one.sp"), str(tmp_path / "hbm_tran.raw")]) == 1
    out, err = capsys.readouterr()
    assert not out and "cannot read raw file" in err


def test_not_transient(tmp_path, make_raw, capsys, cases):
    (tmp_path / "op.raw").write_bytes(make_raw({"v(v-sweep)": [3.3], "v(d)": [1.0], "v(g)": [1.0], "v(s)": [0.0]},
                                               "DC transfer characteristic"))
    assert main([str(cases / "stress_one.sp"), str(tmp_path / "op.raw")]) == 1
    assert "is not a transient" in capsys.readouterr().err


def test_no_mos(tmp_path, make_raw, capsys, cases):
    code, figures, _, err = measure(tmp_path, make_raw, capsys, cases / "netlist_no_mos.sp", transient(mid=1.0))
    assert code == 1 and not figures and "holds no MOS device" in err


def test_start_after_end(tmp_path, make_raw, capsys, cases):
    code, figures, _, err = measure(tmp_path, make_raw, capsys, cases / "stress_one.sp",
                                    transient(d=0.0, g=1.0, s=0.0), "--start", "1e-6")
    assert code == 1 and not figures and "no point at or after" in err
