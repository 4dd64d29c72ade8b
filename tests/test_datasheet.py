import shutil

import numpy as np
import pytest

from gomrail import datasheet


def test_run_figures_reads_meas_and_print_lines(cases):
    figures = datasheet.run_figures(cases / "datasheet_run.log")
    assert figures == {"peak_rail_v": pytest.approx(4.262437), "drv_1v_ns": pytest.approx(0.8561751)}


def test_run_figures_fails_on_missing_or_empty_log(cases, tmp_path):
    with pytest.raises(datasheet.Missing):
        datasheet.run_figures(cases / "no_such.log")
    empty = tmp_path / "run.log"
    empty.write_text("No. of Data Rows : 3\n")
    with pytest.raises(datasheet.Missing):
        datasheet.run_figures(empty)


def test_table_rows_keeps_worst_and_corner(cases):
    rows = datasheet.table_rows(cases / "datasheet_table.md")
    assert [row["Worst"] for row in rows] == ["4.2624", "1.3868"]
    assert rows[1]["Where"] == "ss_rclow"
    assert rows[1]["Limit"] == "at least 1"


def test_table_rows_fails_on_short_row_or_missing_table(cases):
    with pytest.raises(datasheet.Missing):
        datasheet.table_rows(cases / "datasheet_table_garbled.md")
    with pytest.raises(datasheet.Missing):
        datasheet.table_rows(cases / "no_such.md")


def test_source_names_model_schematic_and_extracted(cases):
    used = datasheet.netlists(cases / "datasheet_values.csv")
    assert datasheet.source("hbm_peak_typ", "hbm.peak_rail_v", used, False) == "extracted layout"
    assert datasheet.source("step_on_time", "step.on_time_us", used, False) == "schematic and extracted layout"
    assert datasheet.source("model_agreement", "model.hbm_error_pct", used, False) == "model"
    assert datasheet.source("standby_typ", "leak.rail_ua", used, False) == "not run"


def test_source_reads_configured_netlists_as_extracted_only_when_every_cell_is_drawn():
    used = {"hbm_peak": {"configured"}}
    assert datasheet.source("hbm_peak", "hbm.peak_rail_v", used, True) == "extracted layout"
    assert datasheet.source("bias_mid_rail", "wake.mid_ratio", {"bias_mid_rail": {"layout"}}, False) == "extracted layout"
    assert datasheet.source("hbm_peak", "hbm.peak_rail_v", used, False) == "schematic and extracted layout"


def test_all_drawn_needs_layout_and_extraction_on_every_cell(tmp_path):
    config = tmp_path / "one.toml"
    config.write_text('[[cell]]\nname = "a"\nlayout = "a.gds"\nextracted = "a.spice"\n'
                      '[[cell]]\nname = "b"\nlayout = ""\n')
    assert not datasheet.all_drawn(config)
    config.write_text('[[cell]]\nname = "a"\nlayout = "a.gds"\nextracted = "a.spice"\n')
    assert datasheet.all_drawn(config)


def test_wrdata_splits_value_columns(cases):
    times, columns = datasheet.wrdata(cases / "datasheet_wave.dat")
    assert columns.shape == (50, 4)
    assert columns[-1, 0] == pytest.approx(2.0, rel=1e-3)
    assert columns[-1, 2] == pytest.approx(-1.0, rel=1e-3)
    assert columns[-1, 3] == pytest.approx(0.25, rel=1e-3)
    assert times[-1] == pytest.approx(1e-8)


def test_wrdata_fails_on_odd_columns_or_a_three_vector_file(tmp_path):
    bad = tmp_path / "wave.dat"
    np.savetxt(bad, np.ones((20, 3)))
    with pytest.raises(datasheet.Missing):
        datasheet.wrdata(bad)
    np.savetxt(bad, np.ones((20, 6)))
    with pytest.raises(datasheet.Missing):
        datasheet.wrdata(bad)


def test_model_csv_fails_on_text_in_a_number_column(tmp_path):
    sweep = tmp_path / "leak.csv"
    sweep.write_text("corner,temp_c,leak_ua\ntt,27,abc\n")
    with pytest.raises(datasheet.Missing):
        datasheet.read_csv(sweep, ["temp_c", "leak_ua"])


def test_model_csv_reads_an_unheld_level_as_none(tmp_path):
    sweep = tmp_path / "levels.csv"
    sweep.write_text("corner,kv,model_peak_v,note\nff,2.0,4.18,\nff,8.0,,over 15 V\n")
    rows = datasheet.read_csv(sweep, ["kv"], ["model_peak_v"])
    assert [row["model_peak_v"] for row in rows] == [4.18, None]
    assert rows[1]["kv"] == 8.0


def test_ramp_points_take_both_ramps_without_the_junction(cases):
    points = datasheet.ramp_points(cases / "datasheet_ramp_values.csv")
    assert sorted(points["ff_rchigh"]) == [(5.0, 0.0144), (10.0, 0.0070)]
    assert points["tt"] == [(10.0, 0.0053)]


def test_ramp_points_fail_without_a_ramp_row(cases):
    with pytest.raises(datasheet.Missing):
        datasheet.ramp_points(cases / "datasheet_values.csv")


# RUNS

def test_place_splits_corner_and_settings():
    assert datasheet.place("tt powered=1 temp=0") == ("tt", {"powered": "1", "temp": "0"})
    assert datasheet.place("ss_rclow") == ("ss_rclow", {})


@pytest.mark.parametrize("where", ["", "temp=0", "tt temp", "tt temp="])
def test_place_fails_on_a_garbled_run(where):
    with pytest.raises(datasheet.Missing):
        datasheet.place(where)


def test_run_folder_joins_corner_and_settings(cases):
    runs = cases / "datasheet_runs" / "hbm"
    assert datasheet.run_folder(runs, "tt powered=1 temp=0") == runs / "tt_powered_1_temp_0"
    with pytest.raises(datasheet.Missing):
        datasheet.run_folder(runs, "tt powered=1 temp=27")


@pytest.mark.parametrize("records", [
    [("tt temp=0", 3.2), ("tt temp=85", 3.79), ("ss temp=0", 3.5)],
    [("tt temp=85", 3.79), ("ss temp=0", 3.5), ("tt temp=0", 3.2)],
])
def test_worst_by_corner_keeps_the_larger_in_either_order(records):
    assert datasheet.worst_by_corner(records) == {"tt": ("tt temp=85", 3.79), "ss": ("ss temp=0", 3.5)}


def test_row_values_fail_on_an_absent_row_or_text(cases, tmp_path):
    with pytest.raises(datasheet.Missing):
        datasheet.row_values(cases / "datasheet_runs" / "values.csv", "no_such_row")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nhbm_gate_stress,tt temp=0,abc,V,configured\n")
    with pytest.raises(datasheet.Missing):
        datasheet.row_values(values, "hbm_gate_stress")


def test_gate_worst_reads_device_pair_and_nets(cases):
    found = datasheet.gate_worst(cases / "datasheet_runs" / "hbm" / "tt_temp_85" / "post.log")
    assert found == {"device": "xdut.xclamp.x3", "pair": "gate-drain", "volts": "3.7900", "time": "18.0369 ns",
                     "nets": "gate on xdut.drv, drain on 0"}
    assert datasheet.gate_worst(cases / "datasheet_runs" / "hbm" / "ss_temp_0" / "post.log") is None


def test_gate_worst_fails_on_a_garbled_line_or_no_log(cases, tmp_path):
    log = tmp_path / "post.log"
    log.write_text("worst gate stress: xdut.x1 3.2 V\n")
    with pytest.raises(datasheet.Missing):
        datasheet.gate_worst(log)
    with pytest.raises(datasheet.Missing):
        datasheet.gate_worst(tmp_path / "no_such.log")


def test_gate_stress_table_gives_each_corner_worst_of_both_rails(cases):
    used = {"hbm_gate_stress": {"configured"}, "powered_gate_stress": {"configured"}}
    lines = datasheet.gate_stress_table(cases / "datasheet_runs", used, True)
    assert lines[2:] == [
        "| ss | unpowered | 3.500 | not named in post.log | not named in post.log |  |  | `hbm/ss_temp_0` | extracted layout |",
        "| ss | powered | 2.900 | xdut.xdriver.x2 | gate-bulk | gate on xdut.v23, bulk on xdut.xdriver.n1 | 0.8 ns | "
        "`hbm/ss_powered_1_temp_85` | extracted layout |",
        "| tt | unpowered | 3.790 | xdut.xclamp.x3 | gate-drain | gate on xdut.drv, drain on 0 | 18.0369 ns | "
        "`hbm/tt_temp_85` | extracted layout |",
        "| tt | powered | 3.060 | xdut.xclamp.x0 | gate-source | gate on xdut.vmid, source on vddh | 0.6466 ns | "
        "`hbm/tt_powered_1_temp_0` | extracted layout |",
    ]


def test_powered_runs_take_the_worst_run_and_its_supply_current(cases):
    runs = datasheet.powered_runs(cases / "datasheet_runs")
    assert runs["tt"]["where"] == "tt powered=1 temp=0"
    assert runs["tt"]["supply_crest_a"] == pytest.approx(0.16288)
    assert runs["tt"]["supply_crest_pct"] == pytest.approx(12.481)
    assert runs["ss"]["pad_crest_v"] == pytest.approx(5.6)
    line = datasheet.powered_table(runs, "extracted layout", "10")[3]
    assert line == ("| tt | 10 Ohm | 6.230 | 3.30 | 4.920 | 0.163 | 12.5 | 1.624 | `hbm/tt_powered_1_temp_0` | "
                    "extracted layout |")


def test_powered_table_names_the_run_s_own_supply(cases):
    runs = datasheet.powered_runs(cases / "datasheet_runs")
    runs["tt"]["r_supply"] = "1k"
    lines = datasheet.powered_table(runs, "extracted layout", "10")
    assert lines[3].startswith("| tt | 1 kOhm | 6.230 |")
    assert lines[2].startswith("| ss | 10 Ohm |")


# HOT PLUG

def test_hotplug_runs_read_each_corner(cases):
    runs = datasheet.hotplug_runs(cases / "datasheet_hotplug")
    assert sorted(runs) == ["ss_rclow", "tt"]
    assert runs["tt"]["conduction_us"] == pytest.approx(0.71)
    assert runs["ss_rclow"]["charge_nc"] == pytest.approx(218)
    lines = datasheet.hotplug_table(runs)
    assert lines[2] == "| ss_rclow | 738 | 0.51 | 218 | 2.65 |"
    assert lines[3] == "| tt | 795 | 0.71 | 306 | 2.58 |"


def test_hotplug_runs_fail_without_a_figure(cases, tmp_path):
    shutil.copytree(cases / "datasheet_hotplug", tmp_path / "hotplug")
    log = tmp_path / "hotplug" / "tt_vdd_3.6" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "charge_nc" not in line))
    with pytest.raises(datasheet.Missing, match="charge_nc"):
        datasheet.hotplug_runs(tmp_path / "hotplug")


def test_hotplug_runs_fail_without_runs(tmp_path):
    with pytest.raises(datasheet.Missing, match="no hot-plug run"):
        datasheet.hotplug_runs(tmp_path)


def test_powered_runs_fail_without_the_supply_figures(cases, tmp_path):
    shutil.copytree(cases / "datasheet_runs", tmp_path / "runs")
    log = tmp_path / "runs" / "hbm" / "ss_powered_1_temp_85" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "supply_crest_a" not in line))
    with pytest.raises(datasheet.Missing, match="supply_crest_a"):
        datasheet.powered_runs(tmp_path / "runs")


def test_powered_runs_fail_on_an_unpowered_run(tmp_path):
    (tmp_path / "hbm" / "tt_temp_0").mkdir(parents=True)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npowered_hbm_peak,tt temp=0,4.2,V,configured\n")
    with pytest.raises(datasheet.Missing, match="not powered"):
        datasheet.powered_runs(tmp_path)


# LAYOUT AND DECKS

def test_layout_labels_run_the_script_with_its_own_arithmetic(cases):
    labels = datasheet.layout_labels(cases / "datasheet_pins.tcl")
    assert labels == [
        {"name": "VSS", "layer": "met5", "box": (10.0, 0.0, 30.5, 5.0), "port": True},
        {"name": "NODE", "layer": "met2", "box": (1.0, 2.0, 3.0, 4.0), "port": False},
        {"name": "VDDH", "layer": "met4", "box": (10.0, 30.0, 30.5, 40.0), "port": True},
    ]
    assert [pin["name"] for pin in datasheet.layout_pins(cases / "datasheet_pins.tcl")] == ["VSS", "VDDH"]


@pytest.mark.parametrize("line", ["box values 0 0 4 4", "drc check", "label VSS"])
def test_layout_labels_fail_on_what_the_reader_cannot_follow(cases, tmp_path, line):
    script = tmp_path / "bad.tcl"
    script.write_text((cases / "datasheet_pins.tcl").read_text().replace("quit -noprompt", line))
    with pytest.raises(datasheet.Missing):
        datasheet.layout_labels(script)


def test_layout_pins_fail_without_a_port(tmp_path):
    script = tmp_path / "none.tcl"
    script.write_text("box values 1um 1um 2um 2um\nlabel A center m1\n")
    with pytest.raises(datasheet.Missing):
        datasheet.layout_pins(script)


def test_macro_script_places_both_rail_pins_on_met5():
    pins = datasheet.layout_pins(datasheet.ROOT / "layout" / "gomrail.tcl")
    assert sorted(pin["name"] for pin in pins) == ["VDDH", "VSS"]
    assert {pin["layer"] for pin in pins} == {"met5"}


def test_outline_reads_the_cell_box_and_checks_the_area(tmp_path):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")
    cell.shapes(layout.layer(72, 20)).insert(db.DBox(-0.5, -0.25, 19.5, 9.75))
    gds = tmp_path / "demo.gds"
    layout.write(str(gds))
    assert datasheet.outline(gds, "demo", 200.0) == pytest.approx((-0.5, -0.25, 19.5, 9.75))
    with pytest.raises(datasheet.Missing, match="out of date"):
        datasheet.outline(gds, "demo", 400.0)
    with pytest.raises(datasheet.Missing):
        datasheet.outline(gds, "other", 200.0)


def test_deck_params_keep_values_as_written(cases, tmp_path):
    params = datasheet.deck_params(cases / "datasheet_deck.sp")
    assert params == {"kv": "2", "powered": "0", "r_bus": "0.5", "l_supply": "10n", "vcharge": "{kv * 1070}"}
    deck = tmp_path / "plain.sp"
    deck.write_text("* no parameters\nr1 a 0 1k\n.end\n")
    with pytest.raises(datasheet.Missing):
        datasheet.deck_params(deck)


def test_quantity_joins_prefix_and_unit():
    assert datasheet.quantity("10n", "H") == "10 nH"
    assert datasheet.quantity("0.5", "Ohm") == "0.5 Ohm"
    with pytest.raises(datasheet.Missing):
        datasheet.quantity("{r_bus}", "Ohm")


def test_include_lines_name_the_leaf_netlists():
    assert datasheet.include_lines(datasheet.ROOT / "cells" / "gomrail.spice") == [
        "gomrail_bias.spice", "gomrail_detect.spice", "gomrail_driver.spice", "gomrail_clamp.spice"]


def test_limit_of_follows_the_row_and_fails_without_it():
    specs = [{"name": "hbm_gate_stress", "max": 3.0}, {"name": "mid_rail", "min": 0.45, "max": 0.55}]
    assert datasheet.limit_of(specs, "hbm_gate_stress") == 3.0
    assert datasheet.limit_of(specs, "mid_rail", "min") == 0.45
    with pytest.raises(datasheet.Missing):
        datasheet.limit_of(specs, "powered_hbm_peak")
    with pytest.raises(datasheet.Missing):
        datasheet.limit_of(specs, "hbm_gate_stress", "min")


def test_coverage_table_fails_when_a_rated_row_is_gone(cases):
    params = {"r_supply": "10", "l_supply": "10n"}
    specs = [{"name": name} for name in datasheet.UNPOWERED_ROWS + datasheet.POWERED_ROWS]
    lines = datasheet.coverage_table(specs, params)
    assert "held at the supply through 10 nH and 10 Ohm or 1 kOhm" in lines[3]
    with pytest.raises(datasheet.Missing, match="powered_release"):
        datasheet.coverage_table(specs[:-1], params)


def test_corner_styles_differ_in_line_and_marker():
    styles = [datasheet.corner_style(corner) for corner in ("tt", "ss", "ff", "ff_rchigh", "ss_rclow")]
    assert len({str(style[1]) for style in styles}) == len(styles)
    assert len({style[2] for style in styles}) == len(styles)


def test_powered_wave_plot_is_written(cases, tmp_path):
    pytest.importorskip("matplotlib")
    limits = {"peak_v": 6.0, "pad_budget_v": 4.6, "gate_v": 3.0, "hbm_current_a": 1.3}
    out = tmp_path / "wave.png"
    datasheet.plot_hbm_wave(cases / "datasheet_wave.dat", limits, "demo", out, powered=True)
    assert out.stat().st_size > 1000


def test_plot_limits_take_the_rows_and_the_deck_current():
    rows = {"tlp_clamp_v": 4.75, "hbm_peak": 6, "powered_hbm_peak": 6.5, "hbm_peak_pad_budget": 4.6,
            "hbm_gate_stress": 3.0, "wake_clamp_current": 1, "standby_typ": 0.5, "standby_hot": 5}
    specs = [{"name": name, "max": value} for name, value in rows.items()]
    limits = datasheet.plot_limits(specs, {"kv": "2", "amps_per_kv": "0.65"})
    assert limits["hbm_current_a"] == pytest.approx(1.3)
    assert limits["powered_peak_v"] == 6.5 and limits["peak_v"] == 6
    with pytest.raises(datasheet.Missing):
        datasheet.plot_limits(specs[1:], {"kv": "2", "amps_per_kv": "0.65"})


def test_run_title_names_corner_and_temperature():
    assert datasheet.run_title("tt powered=1 temp=0") == "tt, 0 C"
    assert datasheet.run_title("ss_rclow") == "ss_rclow"


# PAD
PAD_VALUES = """row,where,value,unit,netlist
pad_ps_peak,tt est=1 path=1 temp=0,5.1,V,layout
pad_ps_peak,ss_rclow est=1 path=1 temp=85,5.6,V,layout
pad_ns_peak,tt est=1 path=2 temp=0,1.5,V,layout
pad_pd_peak,tt est=1 path=3 temp=0,1.4,V,layout
pad_nd_peak,ss_rclow est=1 path=4 temp=85,5.7,V,layout
pad_ps_peak_card,ss_rclow est=0 path=1 temp=85,5.2,V,layout
pad_ns_peak_card,ss_rclow est=0 path=2 temp=85,0.9,V,layout
pad_pd_peak_card,ss_rclow est=0 path=3 temp=85,0.94,V,layout
pad_nd_peak_card,ss_rclow est=0 path=4 temp=85,5.16,V,layout
pad_cap,tt vpad=1.65,4.4,pF,layout
pad_cap_ends,tt vpad=0,5.0,pF,layout
pad_cap_ends,tt vpad=3.3,4.6,pF,layout
pad_leak,ff bias=0,2.9,nA,layout
pad_leak,ff bias=1,3.0,nA,layout
pad_leak_above_rail,ff bias=2,3648,nA,layout
"""
PAD_SPECS = [{"name": name, "max": limit} for name, limit in
             (("pad_ps_peak", 6), ("pad_ns_peak", 2.5), ("pad_pd_peak", 2.5), ("pad_nd_peak", 6))]


@pytest.mark.parametrize("records", [[("tt", 5.1), ("ss_rclow", 5.6)], [("ss_rclow", 5.6), ("tt", 5.1)]])
def test_worst_value_takes_the_larger_in_either_order(records):
    assert datasheet.worst_value(records) == ("ss_rclow", 5.6)


def test_worst_value_fails_on_nothing():
    with pytest.raises(datasheet.Missing):
        datasheet.worst_value([])


def test_pad_paths_table_gives_each_path_its_worst_and_the_card(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(PAD_VALUES)
    lines = datasheet.pad_paths_table(values, PAD_SPECS)
    assert lines[2].startswith("| PS | PAD positive to VSS |")
    assert "| 6 | 5.60 | ss_rclow est=1 path=1 temp=85 | 5.20 |" in lines[2]
    assert "| 2.5 | 1.50 |" in lines[3] and "| 0.90 |" in lines[3]
    assert lines[5].startswith("| ND |") and "| 5.70 |" in lines[5]


def test_pad_paths_table_fails_without_a_card_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("\n".join(line for line in PAD_VALUES.splitlines() if "nd_peak_card" not in line) + "\n")
    with pytest.raises(datasheet.Missing):
        datasheet.pad_paths_table(values, PAD_SPECS)


def test_pad_bias_table_places_capacitance_and_leakage(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(PAD_VALUES)
    lines = datasheet.pad_bias_table(values)
    assert lines[2] == "| 0 V | 5.00 | 2.9 |"
    assert lines[3] == "| 1.65 V | 4.40 |  |"
    assert lines[6].endswith("|  | 3648.0 |")


def test_pad_bias_table_fails_without_the_highest_pad_voltage(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(PAD_VALUES.replace("ff bias=2", "ff bias=3"))
    with pytest.raises(datasheet.Missing):
        datasheet.pad_bias_table(values)


def test_pad_script_places_its_three_pins_on_met4():
    pins = datasheet.layout_pins(datasheet.ROOT / "layout/gomrail_pad.tcl")
    assert sorted(pin["name"] for pin in pins) == ["PAD", "VDDH", "VSS"]
    assert {pin["layer"] for pin in pins} == {"met4"}
