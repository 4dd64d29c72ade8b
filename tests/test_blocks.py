import re

import numpy as np
import pytest

from gomrail import MeasureError, blocks
from gomrail.netlist import NetlistError, deck_parameters, spice_number

TESTER = ("c_hbm", "l_hbm", "r_hbm", "volts_per_kv", "amps_per_kv", "r_bus")


# HBM TESTER

def test_tester_from_the_hbm_bench():
    network = blocks.tester()
    assert (network.c_hbm, network.l_hbm, network.r_hbm) == (100e-12, 7.5e-6, 1.5e3)
    assert (network.volts_per_kv, network.amps_per_kv, network.r_bus) == (1070.0, 0.65, 0.5)


def test_peak_current_is_the_bench_drive_at_2kv():
    assert blocks.tester().amps_per_kv * 2 == pytest.approx(blocks.HBM_PEAK_CURRENT, rel=1e-12)


def test_tlp_bench_has_the_same_bus():
    bus = re.search(r"^rbus\s+pad\s+vddh\s+(\S+)\s*$", blocks.TLP_DECK.read_text(), re.MULTILINE)
    assert bus and spice_number(bus.group(1)) == blocks.tester().r_bus


@pytest.mark.parametrize("name", TESTER)
def test_tester_missing_a_value(tmp_path, name):
    text = blocks.HBM_DECK.read_text()
    text, count = re.subn(rf"\b{name}=\S+", "", text, count=1)
    assert count == 1
    deck = tmp_path / "hbm.sp"
    deck.write_text(text)
    with pytest.raises(NetlistError, match=f"sets no .param {name}"):
        blocks.tester(deck)


@pytest.mark.parametrize("text, cause", [
    ("* deck\n.param c_hbm=100p c_hbm=200p\n", "set a second time"),
    ("* deck\n.param c_hbm={2*50p}\n", "is not a plain number"),
    ("* deck\n.csparam c_hbm=100p\n", "sets no .param c_hbm"),
    ("* deck\n* .param c_hbm=100p\n", "sets no .param c_hbm"),
])
def test_deck_parameters_refused(tmp_path, text, cause):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(NetlistError, match=re.escape(cause)):
        deck_parameters(deck, ("c_hbm",))


def test_deck_parameters_continued_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param a=1\n+ b=2.5k c=3meg\n")
    assert deck_parameters(deck, ("c", "b")) == {"c": 3e6, "b": 2500.0}


def test_deck_parameters_missing_deck(tmp_path):
    with pytest.raises(NetlistError, match="cannot read deck"):
        deck_parameters(tmp_path / "absent.sp", ("c_hbm",))


@pytest.mark.parametrize("text, value", [
    ("100p", 1e-10), ("7.5u", 7.5e-6), ("1.5k", 1500.0), ("2meg", 2e6), ("1M", 1e-3), ("-2e-3", -2e-3),
    (".5", 0.5), ("10us", None), ("3.3,", None), ("{x}", None), ("", None),
])
def test_spice_number(text, value):
    assert spice_number(text) == value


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
    with pytest.raises(MeasureError) as caught:
        blocks.from_bench(path, "h", "n", params)
    assert cause in str(caught.value)


def test_trigger_deck_from_the_tester():
    text = blocks.trigger_deck("header.spice", "cells.spice")
    assert "vline src 0 pulse(0 65 1n 1n 1n 100n)" in text
    assert "rbus pad vddh 0.5\n" in text


def test_wrdata_scales_must_agree(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1e-9 1 2e-9 2\n")
    with pytest.raises(MeasureError, match="does not repeat one scale"):
        blocks.read_wrdata(path, 2)


def test_sweep_grid():
    inner, outer = np.array([0.0, 0.5, 1.0]), np.array([0.0, 2.0])
    scale = np.tile(inner, 2)
    values = np.arange(6.0)
    assert blocks.grid(scale, values, inner, outer).tolist() == [[0, 1, 2], [3, 4, 5]]
    with pytest.raises(MeasureError, match="is not 2 sweeps of 3"):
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
        with pytest.raises(MeasureError, match=cause):
            blocks.header_at(header, 55)
