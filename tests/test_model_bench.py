import shutil

import pytest

from gomrail import MeasureError, ModelError
from gomrail.model_bench import HBM_RAW, gate_stress

TIMES = [0.0, 1e-9, 2e-9]


@pytest.fixture
def run_folder(tmp_path, cases):
    shutil.copy(cases / "stress_one.sp", tmp_path / "hbm_2kv.sp")
    return tmp_path


def test_gate_stress_of_one_run(run_folder, make_raw):
    (run_folder / HBM_RAW).write_bytes(make_raw({"time": TIMES, "v(d)": [0.0, 0.5, 0.0], "v(g)": [0.0, 3.1, 1.0],
                                                 "v(s)": [0.0, 0.0, -0.4]}))
    assert gate_stress(run_folder, "hbm_2kv") == pytest.approx(3.1, abs=1e-6)
    assert not (run_folder / HBM_RAW).exists() and not (run_folder / "hbm_2kv.raw").exists()


def test_gate_stress_without_raw(run_folder):
    with pytest.raises(ModelError, match=f"hbm_2kv: ngspice wrote no {HBM_RAW}"):
        gate_stress(run_folder, "hbm_2kv")


def test_gate_stress_with_a_missing_net(run_folder, make_raw):
    (run_folder / HBM_RAW).write_bytes(make_raw({"time": TIMES, "v(d)": [0.0] * 3, "v(g)": [1.0] * 3}))
    with pytest.raises(MeasureError, match="net s"):
        gate_stress(run_folder, "hbm_2kv")
    assert (run_folder / "hbm_2kv.raw").exists()


def test_gate_stress_with_a_garbled_raw(run_folder):
    (run_folder / HBM_RAW).write_bytes(b"Title: cut short\n")
    with pytest.raises(MeasureError):
        gate_stress(run_folder, "hbm_2kv")


# MODEL FIGURES AT EACH LEVEL

def test_model_figures_at_the_judged_level(corner):
    from gomrail.model_bench import model_figures
    from gomrail.parameters import Parameters
    figures = model_figures(Parameters(corner("typical")), 2, "", 4.0)
    assert figures["model_held"] == 1.0
    assert figures["hbm_error_pct"] == pytest.approx(100 * abs(figures["model_peak_v"] - 4.0) / 4.0)


def test_model_figures_past_the_table(corner, capsys):
    from gomrail.model import RangeError
    from gomrail.model_bench import model_figures
    from gomrail.parameters import Parameters
    fitted = Parameters(corner("typical"))
    assert model_figures(fitted, 40, "_40kv", 20.0) == {"model_held_40kv": 0.0}
    assert "past the fitted range" in capsys.readouterr().out
    with pytest.raises(RangeError):
        model_figures(fitted, 40, "", 20.0)
