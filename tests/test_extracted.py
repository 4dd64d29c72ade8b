import pytest

from gomrail import MeasureError
from gomrail.extracted import main, merge_fingers


def devices(text):
    """Instance lines of a merged netlist by name, as (nets, model, parameters)."""
    found = {}
    for line in text.splitlines():
        if line[:1].upper() in "XC" and not line.startswith("*"):
            tokens = line.split()
            nets = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.split("=") for token in tokens if "=" in token)
            found[tokens[0]] = (nets[:-1], nets[-1], parameters)
    return found


def mos_lines(cases):
    text = (cases / "extracted_fingers.spice").read_text()
    head, rest = text.split(".subckt cell VDDH VMID DRV VSS\n")
    body, tail = rest.split("X5 ")
    return head + ".subckt cell VDDH VMID DRV VSS\n", body, "X5 " + tail


# KNOWN ANSWERS

def test_parallel_fingers_sum_to_one_device(cases):
    merged = devices(merge_fingers((cases / "extracted_fingers.spice").read_text()))
    nets, model, values = merged["X0"]
    assert nets == ["VDDH", "VMID", "VX", "VX"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert float(values["w"]) == pytest.approx(15)
    assert int(values["nf"]) == 3
    assert float(values["ad"]) == pytest.approx(3.625)  # X1's source junction joins the drain
    assert float(values["as"]) == pytest.approx(2.175)
    assert float(values["pd"]) == pytest.approx(26.45)
    assert float(values["ps"]) == pytest.approx(15.87)
    assert values["l"] == "0.15"
    assert "X1" not in merged and "X2" not in merged


def test_other_gate_stays_apart_and_widths_add(cases):
    merged = devices(merge_fingers((cases / "extracted_fingers.spice").read_text()))
    nets, _, values = merged["X3"]
    assert nets == ["VX", "DRV", "VSS", "VSS"]
    assert float(values["w"]) == pytest.approx(7)
    assert int(values["nf"]) == 2


def test_capacitors_and_resistors_are_kept(cases):
    merged = devices(merge_fingers((cases / "extracted_fingers.spice").read_text()))
    assert merged["C0"] == (["VX", "VSS"], "12.5f", {})
    assert "C1" in merged and "X5" in merged
    assert merged["X5"][1] == "sky130_fd_pr__res_high_po_0p35"


def test_detector_diode_gets_rs_int_zero_once(cases):
    merged = devices(merge_fingers((cases / "extracted_diode.spice").read_text()))
    assert merged["X0"][2]["rs_int"] == "0"
    assert merged["X1"][2]["rs_int"] == "5"


def test_pad_diodes_get_rs_int_zero(cases):
    merged = devices(merge_fingers((cases / "extracted_diode.spice").read_text()))
    assert merged["X2"][2]["rs_int"] == "0"
    assert merged["X2"][2]["area"] == "36"
    assert merged["X3"][2]["rs_int"] == "0"
    assert "rs_int" not in merged["X4"][2]


# ORDER OF THE FINGERS

@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (1, 2, 0), (2, 1, 0)])
def test_majority_orientation_wins_in_any_order(cases, order):
    head, body, tail = mos_lines(cases)
    fingers = body.replace("\n+", " +").splitlines()
    mu = [fingers[index].replace(" +", "\n+") for index in order]
    text = head + "\n".join(mu + fingers[3:]) + "\n" + tail
    merged = devices(merge_fingers(text))
    (nets, _, values), = [value for name, value in merged.items() if value[0][1] == "VMID"]
    assert nets[0] == "VDDH" and nets[2] == "VX"
    assert float(values["w"]) == pytest.approx(15)
    assert float(values["ad"]) == pytest.approx(3.625)


# BAD INPUT

def test_garbled_width_fails(cases):
    with pytest.raises(MeasureError, match="not a number"):
        merge_fingers((cases / "extracted_garbled.spice").read_text())


def test_unended_subcircuit_fails(cases):
    with pytest.raises(MeasureError, match="inside a .subckt"):
        merge_fingers((cases / "extracted_unended.spice").read_text())


def test_no_subcircuit_fails():
    with pytest.raises(MeasureError, match="no .subckt"):
        merge_fingers("X0 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15\n")


def test_multiplied_finger_fails():
    text = ".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2\n.ends\n"
    with pytest.raises(MeasureError, match="m=2"):
        merge_fingers(text)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(cases, tmp_path):
    out = tmp_path / "pex" / "cell.spice"
    assert main([str(cases / "extracted_fingers.spice"), "-o", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* Written by gomrail/extracted.py")
    assert text.count("sky130_fd_pr__nfet_01v8") == 2


# LARGE ARRAYS

def test_large_group_splits_into_devices_of_ten_fingers_or_fewer():
    fingers = "\n".join(f"X{index} VDDH G VX VX sky130_fd_pr__nfet_01v8 ad=0.8 as=0.8 pd=5 ps=5 w=5 l=0.15"
                        for index in range(25))
    merged = devices(merge_fingers(f".subckt c VDDH G VX\n{fingers}\n.ends\n"))
    counts = sorted(int(values["nf"]) for _, _, values in merged.values())
    assert counts == [8, 8, 9]
    assert sum(float(values["w"]) for _, _, values in merged.values()) == pytest.approx(125)
    assert sum(float(values["ad"]) for _, _, values in merged.values()) == pytest.approx(20)
    assert set(merged) == {"X0", "X0_1", "X0_2"}
