import pytest

from gomrail import MeasureError
from gomrail.extracted import main, merge_fingers, schematic_names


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


# DIODE STRIPES

def test_diode_stripes_sum_under_the_schematic_names(cases):
    names = schematic_names((cases / "extracted_stripes_schematic.spice").read_text())
    merged = devices(merge_fingers((cases / "extracted_stripes.spice").read_text(), names=names))
    nets, model, values = merged["xddn"]
    assert nets == ["VSS", "PAD"] and model == "sky130_fd_pr__diode_pw2nd_05v5"
    assert float(values["area"]) == pytest.approx(72.2)
    assert float(values["perim"]) == pytest.approx(333.8)
    assert values["rs_int"] == "0"
    nets, _, values = merged["xdup"]
    assert nets == ["PAD", "VDDH"]
    assert float(values["area"]) == pytest.approx(68)
    assert not {"X0", "X1", "X2", "X3", "X4"} & set(merged)
    assert "C0" in merged


def test_diode_stripes_without_names_keep_the_first(cases):
    merged = devices(merge_fingers((cases / "extracted_stripes.spice").read_text()))
    assert set(merged) == {"X0", "X1", "C0"}
    assert float(merged["X1"][2]["perim"]) == pytest.approx(333.8)


def test_reversed_diode_stays_apart():
    text = (".subckt pad PAD VSS\nX0 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=4 area=1\n"
            "X1 PAD VSS sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=3\n.ends\n")
    merged = devices(merge_fingers(text))
    assert merged["X0"][0] == ["VSS", "PAD"] and merged["X1"][0] == ["PAD", "VSS"]
    assert float(merged["X1"][2]["area"]) == pytest.approx(3)


def test_two_schematic_diodes_on_one_pair_name_nothing(cases):
    text = (cases / "extracted_stripes_schematic.spice").read_text().replace(
        ".ends", "xddn2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n.ends")
    names = schematic_names(text)
    assert ("sky130_fd_pr__diode_pw2nd_05v5", "vss", "pad") not in names
    assert names[("sky130_fd_pr__diode_pd2nw_05v5", "pad", "vddh")] == "xdup"


@pytest.mark.parametrize("change", ["area=26.1 m=2", "perim=116.9", "area=2x6"])
def test_unmergeable_diode_fails(cases, change):
    text = (cases / "extracted_stripes.spice").read_text().replace("perim=116.9 area=26.1", change, 1)
    with pytest.raises(MeasureError):
        merge_fingers(text)


def test_command_names_diodes_from_the_schematic(cases, tmp_path):
    output = tmp_path / "pad.spice"
    assert main([str(cases / "extracted_stripes.spice"), "-o", str(output),
                 "--schematic", str(cases / "extracted_stripes_schematic.spice")]) == 0
    assert "xddn VSS PAD" in output.read_text()


def test_command_with_missing_schematic_fails(cases, tmp_path, capsys):
    assert main([str(cases / "extracted_stripes.spice"), "-o", str(tmp_path / "pad.spice"),
                 "--schematic", str(tmp_path / "none.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
