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
    assert columns.shape == (50, 3)
    assert columns[-1, 0] == pytest.approx(2.0, rel=1e-3)
    assert columns[-1, 2] == pytest.approx(-1.0, rel=1e-3)
    assert times[-1] == pytest.approx(1e-8)


def test_wrdata_fails_on_odd_columns(tmp_path):
    bad = tmp_path / "wave.dat"
    np.savetxt(bad, np.ones((20, 3)))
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
