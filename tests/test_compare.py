import json
from pathlib import Path

import pytest

from char import compare, datasheet, libread

ROOT = Path(__file__).resolve().parents[1]
TINY = ROOT / "tests" / "cases" / "liberty" / "tiny.lib"


def tiny_text():
    return TINY.read_text()


def read_text(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return libread.read(path)


def test_tiny_arc_at_the_centre_of_its_tables():
    # at the centre of a 2x2 table bilinear interpolation is the mean of the four values
    figures = datasheet.arc(libread.read(TINY), "tiny__inv_1", "A", "Y", 0.2, 0.02, switching=("A",))
    assert figures.delay["rise"] == pytest.approx((0.10 + 0.20 + 0.14 + 0.26) / 4)
    assert figures.delay["fall"] == pytest.approx((0.05 + 0.09 + 0.07 + 0.13) / 4)
    # rise 0.021 and fall -0.011 of the output, input A's rise 0.006 and fall -0.005
    assert figures.energy == pytest.approx(0.021 - 0.011 + 0.006 - 0.005)


@pytest.mark.parametrize("slew, load", [(0.1, 0.01), (0.3, 0.03)])
def test_table_corners_are_inside(slew, load):
    datasheet.arc(libread.read(TINY), "tiny__inv_1", "A", "Y", slew, load)


@pytest.mark.parametrize("slew, load", [(0.0999, 0.02), (0.3001, 0.02), (0.2, 0.0099), (0.2, 0.0301)])
def test_a_point_just_past_a_table_raises(slew, load):
    with pytest.raises(libread.LibertyError, match="outside"):
        datasheet.arc(libread.read(TINY), "tiny__inv_1", "A", "Y", slew, load)


def test_an_input_table_just_past_its_limit_raises():
    with pytest.raises(libread.LibertyError, match="outside"):
        datasheet.input_energy(libread.read(TINY), "tiny__inv_1", "A", "rise", 0.3001)


def test_missing_file_raises(tmp_path):
    with pytest.raises(libread.LibertyError, match="no such"):
        libread.read(tmp_path / "none.lib")


@pytest.mark.parametrize("old, new, words", [
    ('area : 2.5;', 'area : 2.5 @;', "unexpected character"),
    ('area : 2.5;', 'area : 2.5', "has 4 values"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ('capacitive_load_unit (1, pf);', 'capacitive_load_unit (1, ff);', "capacitive_load_unit"),
    ('values ("0.10, 0.20", \\\n                  "0.14, 0.26");', 'values ("0.10, 0.20");', "do not match"),
    ('values ("0.05, 0.09", \\', 'values ("0.05, x0.09", \\', "garbled number"),
])
def test_garbled_text_raises(tmp_path, old, new, words):
    text = tiny_text()
    assert old in text
    with pytest.raises(libread.LibertyError, match=words):
        library = read_text(tmp_path, text.replace(old, new, 1))
        datasheet.arc(library, "tiny__inv_1", "A", "Y", 0.2, 0.02)


def test_an_open_group_raises(tmp_path):
    text = tiny_text().rstrip()
    assert text.endswith("}")
    with pytest.raises(libread.LibertyError):
        read_text(tmp_path, text[:-1])


def test_a_missing_cell_or_arc_raises():
    library = libread.read(TINY)
    with pytest.raises(compare.CompareError, match="no cell"):
        datasheet.arc(library, "tiny__buf_1", "A", "X", 0.2, 0.02)
    with pytest.raises(compare.CompareError, match="0 timing groups"):
        datasheet.arc(library, "tiny__inv_1", "A", "Y", 0.2, 0.02, when="B")


def test_one_edge_arcs_that_do_not_make_a_cycle_raise():
    found = {("A to Y when B", "rise"): (0.1, 0.1, 0.01), ("A to Y when !B", "rise"): (0.1, 0.1, 0.01)}
    with pytest.raises(compare.CompareError, match="one cycle"):
        datasheet.cycles(found)


def test_one_edge_arcs_of_a_pin_make_one_cycle():
    found = {("A to Y when B", "rise"): (0.1, 0.1, 0.015), ("A to Y when !B", "fall"): (0.1, 0.1, 0.025)}
    assert datasheet.cycles(found) == {"A to Y when B and A to Y when !B": pytest.approx(0.04)}


# A second simulation: the benches drive each cell with a 0-to-100 % ramp of 0.1 ns, which is 0.06 ns
# from 20 % to 80 %, and load it with four brick7 inverters. Their figures, from `signoff run
# signoff/brick7.toml` on 2026-12-20 with hvt pfets (inv_1 and buf_1) and on 2026-12-21 with the
# redrawn delay cell (dly2_1) (doc/library.rst), against the Liberty tables read
# at 0.06 ns and four inv_1 input capacitances. The Liberty load is a fixed capacitance where the
# bench's is four gates, so within 15 %: tight enough for a factor of 2, and for a swapped edge at ss
# and ff, where inv_1's rise and fall differ by about 20 % in opposite senses.
# Listed misses: inv_1's Liberty fall delay at four pin capacitances is 18 to 21 % slower than the
# bench's fall into four real inverters. A falling inverter input takes 63 % of its charge below VDD/2,
# after the delay's threshold, which one capacitance cannot show (doc/characterisation.rst). The
# 15 % bar is kept and each such case is expected to fail.
FALL_MISS = pytest.mark.xfail(strict=True, reason="inv_1 fall: one pin capacitance loads 18 to 21 % slower "
                                                   "than four real inverters (doc/characterisation.rst)")

BENCH = [
    pytest.param("tt", "inv_1", "Y", None, 0.0886, 0.0880, marks=FALL_MISS),
    pytest.param("ss", "inv_1", "Y", None, 0.1119, 0.1372, marks=FALL_MISS),
    pytest.param("ff", "inv_1", "Y", None, 0.0800, 0.0652, marks=FALL_MISS),
    ("tt", "buf_1", "X", None, 0.1347, 0.1338),
    ("ss", "buf_1", "X", None, 0.1990, 0.1999),
    ("ff", "buf_1", "X", None, 0.1077, 0.1025),
    ("tt", "dly2_1", "Y", "!S1&!S0", 0.6133, 0.6220),
    ("tt", "dly2_1", "Y", "S1&S0", 2.0128, 2.0543),
    ("ss", "dly2_1", "Y", "S1&S0", 3.5327, 3.2139),
    ("ff", "dly2_1", "Y", "S1&S0", 1.1923, 1.3795),
]


@pytest.mark.parametrize("corner, name, output, when, rise, fall", BENCH)
def test_liberty_delays_against_the_benches(corner, name, output, when, rise, fall):
    library = libread.read(datasheet.CORNERS[corner])
    figures = datasheet.arc(library, compare.B7 + name, "A", output, 0.06,
                          datasheet.reference_load(library, datasheet.B7), when=when)
    assert figures.delay["rise"] == pytest.approx(rise, rel=0.15)
    assert figures.delay["fall"] == pytest.approx(fall, rel=0.15)


def test_a_stale_report_fails(tmp_path, monkeypatch):
    stale = tmp_path / "datasheet.txt"
    stale.write_text(datasheet.REPORT.read_text().replace("brick7__inv_1", "brick7__inv_2", 1))
    monkeypatch.setattr(datasheet, "REPORT", stale)
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    assert datasheet.main(["--comparison", str(unpaired(tmp_path))]) == 1


def test_a_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "REPORT", tmp_path / "datasheet.txt")
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    assert datasheet.main(["--comparison", str(unpaired(tmp_path))]) == 1


def unpaired(folder):
    path = folder / "figures.json"
    path.write_text(json.dumps({"corners": list(datasheet.CORNERS), "pairs": []}))
    return path


@pytest.mark.parametrize("text", ['library ("x") {', 'library ("x") { cell ("y") {', 'library ("x") { } }'])
def test_a_truncated_or_unbalanced_file_raises(tmp_path, text):
    with pytest.raises(libread.LibertyError):
        read_text(tmp_path, text)


def test_a_garbled_lef_raises(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text("MACRO brick7__inv_1\n  SIZE 1.38 BY ;\nEND brick7__inv_1\n")
    with pytest.raises(compare.CompareError, match="garbled SIZE"):
        compare.sizes(lef)
    with pytest.raises(compare.CompareError):
        compare.sizes(tmp_path / "none.lef")
