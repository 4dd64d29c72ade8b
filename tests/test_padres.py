import pytest

from gomrail import MeasureError
from gomrail.padres import DDN, DUP, capacitance, columns, junction, main, parse_drops, read_geometry, resistance


@pytest.fixture
def geometry(cases):
    return read_geometry(cases / "padres_layout.tcl")


# KNOWN ANSWERS

def test_geometry_reads_the_set_lines(geometry):
    assert geometry["ddn_stripes"] == 10
    assert geometry["dup_width"] == 0.85
    assert geometry["spacing"] == 0.34


def test_well_term_is_sheet_times_spacing_over_both_edges(geometry):
    # 10 stripes of 50 um, two edges each: 4400 * 0.34 / 1000
    assert resistance(DDN, geometry)["well"] == pytest.approx(1.496, rel=1e-6)
    # 5 stripes of 40 um in the n-well: 950 * 0.34 / 400
    assert resistance(DUP, geometry)["well"] == pytest.approx(0.8075, rel=1e-6)


def test_contacts_count_columns_and_sides(geometry):
    assert columns(geometry, 0.45) == 1
    assert columns(geometry, 0.85) == 2
    terms = resistance(DUP, geometry)
    # 117 cuts a column: p+ stripes of two columns, n+ bars of one
    assert terms["stripe licon"] == pytest.approx(585 / (5 * 2 * 117), rel=1e-6)
    assert terms["bar licon"] == pytest.approx(185 / (6 * 117), rel=1e-6)


def test_more_stripes_lower_every_term(geometry):
    few = resistance(DDN, geometry, 10)
    many = resistance(DDN, geometry, 20)
    assert many["well"] == pytest.approx(few["well"] / 2)
    assert sum(many.values()) < sum(few.values())


def test_junction_as_extracted(geometry):
    assert junction(DDN, geometry) == pytest.approx((225.0, 1009.0))


def test_capacitance_at_bias(geometry):
    # pw2nd, 100 um2 and 0 perimeter alone: 1.35 fF/um2 over (1 + 1.65 / 0.729) ** 0.44
    assert capacitance(DDN, 100, 1e-12) == pytest.approx(80.2, abs=0.1)
    assert capacitance(DUP, 100, 1e-12) < capacitance(DUP, 100, 1e-12, bias=0)


def test_drops_keep_the_larger_in_either_order():
    cold_first = "temp 0\nv(a0) = 1.05\nv(a1) = 0.90\ntemp 85\nv(a0) = 0.86\nv(a1) = 0.95\n"
    hot_first = "temp 85\nv(a0) = 0.86\nv(a1) = 0.95\ntemp 0\nv(a0) = 1.05\nv(a1) = 0.90\n"
    assert parse_drops(cold_first, 2) == [1.05, 0.95]
    assert parse_drops(hot_first, 2) == [1.05, 0.95]


# BAD INPUTS

def edited_layout(cases, tmp_path, old, new):
    """The case layout with one line changed, so that each bad input differs from it by that line alone."""
    text = (cases / "padres_layout.tcl").read_text()
    assert old in text
    path = tmp_path / "layout.tcl"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_set_line_fails(cases, tmp_path):
    with pytest.raises(MeasureError, match="dup_length"):
        read_geometry(edited_layout(cases, tmp_path, "set dup_length 40.0\n", ""))


def test_garbled_set_line_fails(cases, tmp_path):
    with pytest.raises(MeasureError, match="ddn_length"):
        read_geometry(edited_layout(cases, tmp_path, "set ddn_length 50.0", "set ddn_length 5O.0"))


def test_missing_layout_fails(cases, capsys):
    assert main(["--layout", str(cases / "no_such_layout.tcl")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_or_failed_drop_fails():
    with pytest.raises(MeasureError, match="every temperature"):
        parse_drops("temp 0\nv(a0) = 1.05\n", 1)
    with pytest.raises(MeasureError, match="error"):
        parse_drops("Error: unknown subckt\ntemp 0\nv(a0) = 1.05\ntemp 85\nv(a0) = 0.9\n", 1)
    with pytest.raises(MeasureError, match="out of range"):
        parse_drops("temp 0\nv(a0) = 13.0\ntemp 85\nv(a0) = 0.9\n", 1)


def test_stripe_too_short_for_straps_fails(geometry):
    geometry = dict(geometry, ddn_length=3.0)
    with pytest.raises(MeasureError, match="two straps"):
        resistance(DDN, geometry)
