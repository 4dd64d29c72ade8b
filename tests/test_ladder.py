import subprocess
import sys

import pytest

sys.path.insert(0, "cells")
import ladder  # noqa: E402


def ladder_lines():
    text = ladder.CELL.read_text()
    body = text.split(ladder.BEGIN)[1].split(ladder.END)[0]
    return [line.split() for line in body.splitlines() if line.startswith("x")]


# THE CELL

def test_cell_holds_the_typed_out_ladder():
    subprocess.run([sys.executable, "cells/ladder.py", "--check"], check=True)


def test_stacked_pairs_share_their_met4_net():
    lines = {tokens[0]: tokens for tokens in ladder_lines()}
    lowers = [name for name in lines if name.endswith("_lower")]
    assert len(lowers) == 3 * ladder.FOOTPRINTS
    for name in lowers:
        lower, upper = lines[name], lines[name.replace("_lower", "_upper")]
        assert lower[3] == "sky130_fd_pr__cap_mim_m3_1"
        assert upper[3] == "sky130_fd_pr__cap_mim_m3_2"
        assert upper[2] == lower[1]  # upper unit's bottom plate is the lower unit's top plate


def test_trim_units_go_from_vmid_to_vss(monkeypatch):
    monkeypatch.setattr(ladder, "TRIM_UNITS", 2)
    trims = [tokens for tokens in (line.split() for line in ladder.block().splitlines())
             if tokens[0].startswith("xctrim")]
    assert trims == [[f"xctrim{index}", "VMID", "VSS", "sky130_fd_pr__cap_mim_m3_1",
                      f"w={ladder.TRIM_WIDTH_UM:g}", f"l={ladder.TRIM_LENGTH_UM:g}"] for index in (1, 2)]


def test_no_trim_lines_without_units(monkeypatch):
    monkeypatch.setattr(ladder, "TRIM_UNITS", 0)
    assert "trim" not in ladder.block()
    assert ladder.trim_pf() == 0


def test_taps_divide_by_three():
    pairs = ladder.FOOTPRINTS
    assert [units for _, _, units in ladder.sections()] == [pairs, 2 * pairs, 2 * pairs, pairs]
    assert [(top, bottom) for top, bottom, _ in ladder.sections()] == [
        ("V13", "VSS"), ("VMID", "V13"), ("V23", "VMID"), ("VDDH", "V23")]


# CAPACITANCE FIGURES

def test_unit_and_oxide_figures():
    assert ladder.unit_pf(30, 30) == pytest.approx(1.82, abs=0.01)
    assert ladder.unit_pf(30, 14.8) == pytest.approx(0.903, abs=0.002)
    assert ladder.unit_pf(14.8, 30) == pytest.approx(ladder.unit_pf(30, 14.8))
    assert ladder.COX_PF_UM2 == pytest.approx(8.32e-3, rel=0.01)


def test_trim_known_answer(monkeypatch):
    monkeypatch.setattr(ladder, "TRIM_UNITS", 2)
    monkeypatch.setattr(ladder, "TRIM_LENGTH_UM", 17)
    assert ladder.trim_pf() == pytest.approx(2.07, abs=0.01)
    monkeypatch.setattr(ladder, "TRIM_LENGTH_UM", 18)
    assert ladder.trim_pf() == pytest.approx(2.19, abs=0.01)


def test_tap_capacitance_known_answers():
    end = ladder.FOOTPRINTS * ladder.UNIT_PF
    assert ladder.tap_pf("VMID") == pytest.approx(4 / 3 * end)
    assert ladder.tap_pf("V13") == pytest.approx(1.5 * end)
    assert ladder.tap_pf("V23") == pytest.approx(1.5 * end)
    assert ladder.series_pf() == pytest.approx(end / 3)


def test_gate_loads_from_the_cells():
    areas = ladder.gate_um2()
    assert areas["V13"] == pytest.approx(1200 * 0.25 + 80 * 0.15)  # P3 and the DRV limiter
    assert areas["VMID"] == pytest.approx(80 * 50 * 0.15 + 8 * 0.25)  # MU and the hold's pull-down
    assert areas["V23"] == pytest.approx(2000 * 0.25)  # P2


def test_gate_loads_fail_on_a_missing_size(tmp_path):
    for name in ladder.DRIVEN_CELLS:
        (tmp_path / name).write_text("xm1 D VMID S B sky130_fd_pr__nfet_01v8 w=5\n")
    with pytest.raises(SystemExit, match="no w and l"):
        ladder.gate_um2(tmp_path)


def test_gate_loads_fail_on_an_undriven_tap(tmp_path):
    for name in ladder.DRIVEN_CELLS:
        (tmp_path / name).write_text("xm1 D VMID S B sky130_fd_pr__nfet_01v8 w=5 l=0.15\n")
    with pytest.raises(SystemExit, match="no gate on V13"):
        ladder.gate_um2(tmp_path)


# MU grew from 3000 to 4000 um with the gate-voltage limiter, and the ladder was
# kept, so VMID holds 7.8 times its gate. A listed miss (signoff/pending).
@pytest.mark.xfail(strict=True, reason="VMID holds 7.8 times MU's gate since MU grew to 4000 um")
def test_each_tap_holds_ten_times_its_gate():
    for tap, area in ladder.gate_um2().items():
        assert ladder.tap_pf(tap) >= 10 * area * ladder.COX_PF_UM2, tap


# The rows size the ladder, and the 2 us ramp's device stress is the one that binds.
def test_rows_size_the_ladder():
    assert ladder.FOOTPRINTS >= ladder.FEWEST_PAIRS
    fewest = ladder.FEWEST_PAIRS * ladder.unit_pf(30, 30)
    assert ladder.tap_pf("VMID") >= 4 / 3 * fewest
    assert ladder.series_pf() >= fewest / 3


def test_half_units_miss_the_rows(monkeypatch):
    monkeypatch.setattr(ladder, "UNIT_PF", ladder.unit_pf(30, 14.8))
    assert ladder.tap_pf("VMID") < 4 / 3 * ladder.FEWEST_PAIRS * ladder.unit_pf(30, 30)


# LAYOUT SCRIPT

def test_layout_draws_the_ladder_of_the_cell():
    assert ladder.layout_differences() == []
    numbers = ladder.layout_numbers()
    assert numbers["FOOTPRINTS"] == ladder.FOOTPRINTS
    assert numbers["TRIM_UNITS"] == ladder.TRIM_UNITS


def test_layout_difference_is_named(tmp_path, monkeypatch):
    script = tmp_path / "bias.tcl"
    script.write_text(ladder.LAYOUT.read_text().replace("set columns 16 ", "set columns 3 "))
    monkeypatch.setattr(ladder, "FOOTPRINTS", 16)
    assert ladder.layout_differences(script) == ["FOOTPRINTS is 16 here and 3 in bias.tcl"]
    monkeypatch.setattr(ladder, "FOOTPRINTS", 3)
    monkeypatch.setattr(ladder, "LENGTH_UM", 14.8)
    assert ladder.layout_differences(script) == ["LENGTH_UM is 14.8 here and 30 in bias.tcl"]


def test_layout_without_a_number_fails(tmp_path):
    script = tmp_path / "bias.tcl"
    script.write_text(ladder.LAYOUT.read_text().replace("set trimunits", "set trim_units"))
    with pytest.raises(SystemExit, match="sets trimunits 0 times"):
        ladder.layout_numbers(script)


def test_layout_with_a_number_twice_fails(tmp_path):
    script = tmp_path / "bias.tcl"
    script.write_text(ladder.LAYOUT.read_text() + "set columns 4\n")
    with pytest.raises(SystemExit, match="sets columns 2 times"):
        ladder.layout_numbers(script)


# BROKEN INPUT

def test_missing_markers_fail():
    with pytest.raises(SystemExit, match="markers"):
        ladder.rewritten("* a cell with no ladder\n")


def test_missing_end_marker_fails():
    with pytest.raises(SystemExit, match="markers"):
        ladder.rewritten(f"{ladder.BEGIN}\nxc1 A B C\n")
