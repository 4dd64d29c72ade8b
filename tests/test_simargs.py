import pytest

from gomrail import simargs


def test_command_passes_corner_and_values():
    words = simargs.command("hbm", "ss", kv="2", temp="85")
    assert words[:4] == ["signoff", "sim", "signoff/gomrail.toml", "hbm"]
    assert words[words.index("--corner") + 1] == "ss"
    assert "kv=2" in words and "temp=85" in words


def test_spice_suffix_and_sweep_accepted():
    words = simargs.command("wake", ramp="10u", vdd="3.0,3.6")
    assert "ramp=10u" in words and "vdd=3.0,3.6" in words


def test_empty_values_left_out():
    assert "--at" not in simargs.command("leak", temp="", vdd="")


@pytest.mark.parametrize("corner", ["nokit", "TT", "tt,fast", ""])
def test_unknown_corner_fails(corner):
    with pytest.raises(simargs.ArgumentError, match="unknown corner"):
        simargs.command("hbm", corner)


@pytest.mark.parametrize("name,value", [("temp", "hot"), ("kv", "2kV"), ("ramp", "10us"), ("vdd", "3.3,")])
def test_value_not_a_number_fails(name, value):
    with pytest.raises(simargs.ArgumentError, match="is not a number"):
        simargs.command("hbm", **{name: value})


def test_unknown_bench_fails():
    with pytest.raises(simargs.ArgumentError, match="unknown bench"):
        simargs.command("cdm")


def test_cli_runs_nothing_on_bad_value(capsys):
    assert simargs.main(["wake", "--ramp", "fast"]) == 2
    assert "nothing was run" in capsys.readouterr().err
