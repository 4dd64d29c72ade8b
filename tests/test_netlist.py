import pytest

from gomrail.netlist import Mos, NetlistError, classify, flatten

STACK = [
    Mos("xtop.xhi.xmu", "n", "vdd", "xtop.bias", "xtop.xhi.inner", "mid"),
    Mos("xtop.xhi.mml", "n", "xtop.xhi.inner", "xtop.bias", "mid", "mid"),
    Mos("xtop.xlo.xmu", "n", "mid", "xtop.bias", "xtop.xlo.inner", "0"),
    Mos("xtop.xlo.mml", "n", "xtop.xlo.inner", "xtop.bias", "0", "0"),
    Mos("xtop.xpb", "p", "vdd", "xtop.bias", "xtop.bias", "vdd"),
    Mos("xm1", "n", "vdd", "mid", "0", "0"),
]


def test_two_levels(cases):
    assert flatten(cases / "netlist_top.sp") == STACK


def test_missing_include(cases):
    with pytest.raises(NetlistError, match="netlist_absent.spice does not exist"):
        flatten(cases / "netlist_missing.sp")


def test_missing_deck(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        flatten(tmp_path / "run.sp")


def test_kit_root(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk_stand_in")
    assert [device.name for device in flatten(cases / "netlist_kit_root.sp")] == ["xn"]
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NetlistError, match="models.spice does not exist"):
        flatten(cases / "netlist_kit_root.sp")


def test_no_mos(cases):
    assert flatten(cases / "netlist_no_mos.sp") == []


def test_extracted_cell(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(
        "extracted clamp\n"
        ".subckt gomrail_clamp VDDH VMID DRV VSS\n"
        "X0 VDDH VMID a_12_40# a_12_40# sky130_fd_pr__nfet_01v8 ad=870 pd=3348 as=870 ps=3348 w=3000 l=0.15\n"
        "X1 a_12_40# DRV VSS VSS sky130_fd_pr__nfet_01v8 ad=870 pd=3348 as=870 ps=3348 w=3000 l=0.15\n"
        "X2 VSS VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=3876 perim=254\n"
        ".ends\n"
        "xclamp vddh vmid drv 0 gomrail_clamp\n"
    )
    assert flatten(deck) == [
        Mos("xclamp.x0", "n", "vddh", "vmid", "xclamp.a_12_40#", "xclamp.a_12_40#"),
        Mos("xclamp.x1", "n", "xclamp.a_12_40#", "drv", "0", "0"),
    ]


def test_port_count(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("short instance\n.subckt cell a b\nxm a b a b sky130_fd_pr__nfet_01v8\n.ends\nx1 n1 cell\n")
    with pytest.raises(NetlistError, match="has 1 nodes and cell has 2 ports"):
        flatten(deck)


# KIT DEVICES

def test_kinds_the_cells_use(cases):
    devices, passives = classify(cases / "stress_kinds.sp")
    assert [(device.name, device.kind) for device in devices] == [("xn", "n"), ("xp", "p")]
    assert passives == 7


@pytest.mark.parametrize("line, cause", [
    ("xv a 0 0 sky130_fd_pr__cap_var_lvt w=1 l=0.5", "xcell.xv is a sky130_fd_pr__cap_var_lvt"),
    ("xe a b 0 0 sky130_fd_pr__esd_nfet_g5v0d10v5 w=20 l=0.6", "xcell.xe is a sky130_fd_pr__esd_nfet_g5v0d10v5"),
    ("xh a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5", "xcell.xh is a sky130_fd_pr__nfet_g5v0d10v5"),
    ("dd 0 a sky130_fd_pr__diode_pw2nd_11v0 area=1", "xcell.dd is a sky130_fd_pr__diode_pw2nd_11v0"),
    ("mm a b 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5", "xcell.mm is a sky130_fd_pr__nfet_03v3_nvt"),
    ("xu a b stranger", "xcell.xu names subcircuit stranger"),
])
def test_unknown_device(tmp_path, line, cause):
    deck = tmp_path / "run.sp"
    deck.write_text(f"unknown device\n.subckt cell a b\nxn a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n{line}\n.ends\n"
                    "xcell n1 n2 cell\n")
    with pytest.raises(NetlistError, match=f"run.sp:4: {cause}"):
        flatten(deck)
