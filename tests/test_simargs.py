import sys

import pytest

from gomrail import simargs


def test_command_passes_corner_and_values():
    words = simargs.command("hbm", "ss", kv="2", temp="85")
    assert words[:4] == ["signoff", "sim", "signoff/gomrail.toml", "hbm"]
    assert words[words.index("--corner") + 1] == "ss"
    assert words[words.index("--out") + 1] == "build/signoff/gomrail.sim.hbm"
    assert "kv=2" in words and "temp=85" in words


def test_spice_suffix_and_sweep_accepted():
    words = simargs.command("wake", ramp="10u", vdd="3.0,3.6")
    assert "ramp=10u" in words and "vdd=3.0,3.6" in words


def test_empty_values_left_out():
    assert "--at" not in simargs.command("leak", temp="", vdd="")


def test_bench_default_corner():
    words = simargs.command("hbm")
    assert words[words.index("--corner") + 1] == "tt"


def test_model_runs_every_corner():
    words = simargs.command("model", jobs="2")
    assert words[words.index("--corner") + 1] == "tt,ss,ff,ff_rchigh,ss_rclow"
    assert words[words.index("-j") + 1] == "2"


@pytest.mark.parametrize("corner", ["nokit", "TT", "tt,fast", ","])
def test_unknown_corner_fails(corner):
    with pytest.raises(simargs.ArgumentError, match="unknown corner"):
        simargs.command("hbm", corner)


# CROSSING CORNERS

@pytest.mark.parametrize("corner, config, out", [
    ("sf_hot", "signoff/gomrail_crossings.toml", "build/signoff/gomrail_crossings.sim.hbm"),
    ("ff_hot_lowv,ss_hot_lowv", "signoff/gomrail_crossings.toml", "build/signoff/gomrail_crossings.sim.hbm"),
    ("fs_cold", "signoff/extra/crossings_more.toml", "build/signoff/crossings_more.sim.hbm"),
    ("tt_hot_highv", "signoff/extra/crossings_more.toml", "build/signoff/crossings_more.sim.hbm"),
    ("ss_rclow", "signoff/gomrail.toml", "build/signoff/gomrail.sim.hbm"),
])
def test_crossing_runs_through_its_configuration(corner, config, out):
    words = simargs.command("hbm", corner, kv="2")
    assert words[:4] == ["signoff", "sim", config, "hbm"]
    assert words[words.index("--out") + 1] == out
    assert words[words.index("--corner") + 1] == corner


@pytest.mark.parametrize("bench, corner", [("step", "sf_hot"), ("leak", "ss_hot_lowv"), ("model", "sf_hot"), ("step", "fs_cold")])
def test_crossing_without_the_bench_fails(bench, corner):
    with pytest.raises(simargs.ArgumentError, match=f"holds {corner}, has no bench {bench}"):
        simargs.command(bench, corner)


def test_leak_at_a_further_crossing():
    assert simargs.command("leak", "tt_cold_lowv")[2] == "signoff/extra/crossings_more.toml"


def test_corners_of_two_configurations_fail():
    with pytest.raises(simargs.ArgumentError, match="held by signoff/gomrail.toml and signoff/gomrail_crossings.toml"):
        simargs.command("hbm", "tt,sf_hot")


def test_unknown_corner_lists_the_crossings():
    with pytest.raises(simargs.ArgumentError, match="or a crossing: ff_hot_lowv, ss_hot_lowv, sf_hot, fs_cold"):
        simargs.command("hbm", "nokit")


@pytest.mark.parametrize("name,value", [("temp", "hot"), ("kv", "2kV"), ("ramp", "10us"), ("vdd", "3.3,")])
def test_value_not_a_number_fails(name, value):
    with pytest.raises(simargs.ArgumentError, match="is not a number"):
        simargs.command("hbm", **{name: value})


# ACCEPTED RANGES

@pytest.mark.parametrize("name, value", [
    ("kv", "0.1"), ("kv", "4"), ("kv", "2,4"), ("ramp", "1n"), ("ramp", "1m"),
    ("vdd", "3.0"), ("vdd", "3.6"), ("vdd", "3.3"), ("temp", "0"), ("temp", "85"), ("temp", "27"),
])
def test_value_in_range(name, value):
    assert f"{name}={value}" in simargs.command("hbm", **{name: value})


@pytest.mark.parametrize("name, value, shown, message", [
    ("kv", "0", "0", "above 0 and at most 4 kV"),
    ("kv", "-2", "-2", "above 0 and at most 4 kV"),
    ("kv", "4.01", "4.01", "above 0 and at most 4 kV"),
    ("kv", "2,8", "8", "above 0 and at most 4 kV"),
    ("ramp", "0", "0", "above 0 s"),
    ("ramp", "-10u", "-10u", "above 0 s"),
    ("vdd", "2.99", "2.99", "3 to 3.6 V"),
    ("vdd", "3.61", "3.61", "3 to 3.6 V"),
    ("temp", "-0.5", "-0.5", "0 to 85 C"),
    ("temp", "27,85.5", "85.5", "0 to 85 C"),
])
def test_value_out_of_range(name, value, shown, message):
    with pytest.raises(simargs.ArgumentError) as caught:
        simargs.command("hbm", **{name: value})
    assert str(caught.value) == f"{name.upper()}={shown} is outside the accepted range, {message}"


@pytest.mark.parametrize("bench", ["noise", "hotplug"])
def test_supply_benches_accepted(bench):
    words = simargs.command(bench, "ff_rchigh")
    assert words[3] == bench
    assert words[words.index("--out") + 1] == f"build/signoff/gomrail.sim.{bench}"


def test_unknown_bench_fails():
    with pytest.raises(simargs.ArgumentError, match="unknown bench"):
        simargs.command("cdm")


@pytest.mark.parametrize("jobs", ["0", "two", "-1"])
def test_bad_jobs_fails(jobs):
    with pytest.raises(simargs.ArgumentError, match="JOBS"):
        simargs.command("hbm", jobs=jobs)


def test_cli_runs_nothing_on_bad_value(capsys):
    assert simargs.main(["wake", "--ramp", "fast"]) == 2
    assert "nothing was run" in capsys.readouterr().err


def test_cli_check_runs_nothing(capsys, monkeypatch):
    monkeypatch.setattr(simargs, "run_keeping", lambda *_: pytest.fail("the check ran signoff"))
    assert simargs.main(["hbm", "--kv", "2", "--check"]) == 0
    assert simargs.main(["hbm", "--kv", "9", "--check"]) == 2
    assert "KV=9 is outside the accepted range" in capsys.readouterr().err


# LAST GOOD RESULTS

TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def fake_signoff(folder, code, status=None):
    """A command that empties folder as signoff does, leaves a run and exits with code."""
    lines = ["import pathlib, shutil, sys",
             f"folder = pathlib.Path({str(folder)!r})",
             "shutil.rmtree(folder, ignore_errors=True)",
             "(folder / 'spec').mkdir(parents=True)",
             "(folder / 'run.log').write_text('new run')"]
    if status is not None:
        table = TABLE + f"| Peak | at most 6 | 4.2 | V | tt | 4.2 | 4.2 | {status} |\n"
        lines.append(f"(folder / 'spec' / 'table.md').write_text({table!r})")
    lines.append(f"sys.exit({code})")
    return [sys.executable, "-c", "\n".join(lines)]


@pytest.fixture
def last_run(tmp_path):
    folder = tmp_path / "gomrail.sim.hbm"
    folder.mkdir()
    (folder / "run.log").write_text("good run")
    return folder


def test_good_run_replaces_the_last(last_run):
    assert simargs.run_keeping(fake_signoff(last_run, 0, "met"), last_run) == 0
    assert (last_run / "run.log").read_text() == "new run"
    assert not last_run.with_name("gomrail.sim.hbm.last").exists()


def test_missed_limit_is_a_result(last_run):
    assert simargs.run_keeping(fake_signoff(last_run, 1, "missed"), last_run) == 1
    assert (last_run / "run.log").read_text() == "new run"


@pytest.mark.parametrize("status", [None, "not measured"])
def test_failed_run_keeps_the_last_good(last_run, capsys, status):
    assert simargs.run_keeping(fake_signoff(last_run, 1, status), last_run) == 1
    failed = last_run.with_name("gomrail.sim.hbm.failed")
    assert (last_run / "run.log").read_text() == "good run"
    assert (failed / "run.log").read_text() == "new run"
    assert not last_run.with_name("gomrail.sim.hbm.last").exists()
    assert f"its files are in {failed}" in capsys.readouterr().err


def test_failed_first_run(tmp_path, capsys):
    folder = tmp_path / "gomrail.sim.hbm"
    assert simargs.run_keeping(fake_signoff(folder, 1), folder) == 1
    assert not folder.exists()
    assert (tmp_path / "gomrail.sim.hbm.failed" / "run.log").read_text() == "new run"
    assert "holds the last good run" not in capsys.readouterr().err


def test_failed_run_replaces_an_older_failure(last_run):
    simargs.run_keeping(fake_signoff(last_run, 1), last_run)
    simargs.run_keeping(fake_signoff(last_run, 2), last_run)
    assert (last_run / "run.log").read_text() == "good run"
    assert (last_run.with_name("gomrail.sim.hbm.failed") / "run.log").read_text() == "new run"


# PAD BENCHES

def test_pad_bench_runs_through_the_pad_configuration():
    words = simargs.command("pad", "ss_rclow", temp="85", path="4", est="1")
    assert words[2:4] == ["signoff/gomrail_pad.toml", "pad"]
    assert words[words.index("--out") + 1] == "build/signoff/gomrail_pad.sim.pad"
    assert words[-6:] == ["--at", "temp=85", "--at", "path=4", "--at", "est=1"]


@pytest.mark.parametrize("name, value, message", [
    ("path", "2.5", "PADPATH=2.5 is not a whole number"),
    ("path", "0", "PADPATH=0 is outside"),
    ("est", "2", "EST=2 is outside"),
    ("vpad", "3.7", "VPAD=3.7 is outside"),
    ("bias", "x", "BIAS='x' is not a number"),
])
def test_pad_values_refused(name, value, message):
    with pytest.raises(simargs.ArgumentError, match=message):
        simargs.command("pad", "tt", **{name: value})


def test_pad_bench_at_a_crossing_fails():
    with pytest.raises(simargs.ArgumentError, match="unknown corner 'fs_cold' for padleak"):
        simargs.command("padleak", "fs_cold")
