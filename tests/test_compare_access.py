from pathlib import Path

import pytest

from bricklint.model import ReadError
from survey import compare_access

CASES = Path(__file__).resolve().parent / "cases" / "access"
INV = "sky130_fd_sc_hd__inv_1"


def test_reads_the_openroad_report():
    counts = compare_access.read_openroad(CASES / "openroad_small.txt")
    assert counts == {(INV, "A", "FN"): 3, (INV, "A", "N"): 3, (INV, "Y", "N"): 0}


@pytest.mark.parametrize("case, words", [
    ("openroad_garbled.txt", ":3: not 'CELL PIN ORIENTATION COUNT'"),
    ("openroad_cut_short.txt", "no summary line"),
    ("absent.txt", "cannot read"),
])
def test_garbled_or_missing_report_fails(case, words):
    with pytest.raises(ReadError, match=words):
        compare_access.read_openroad(CASES / case)


def test_a_pin_given_twice_fails(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(f"{INV} A N 3\n{INV} A N 2\n# summary: 1 cells\n")
    with pytest.raises(ReadError, match="given twice"):
        compare_access.read_openroad(path)


@pytest.mark.parametrize("ours, theirs, side", [(1, 0, "bricklint only"), (0, 2, "OpenROAD only")])
def test_disagreement_in_both_directions(ours, theirs, side):
    key = (INV, "A", "N")
    table, lines = compare_access.compare({key: ours}, {key: theirs}, min_points=1)
    assert lines == [f"{INV} A N bricklint {ours} OpenROAD {theirs}: reached by {side}"]
    assert table[ours >= 1, theirs >= 1] == 1
    assert sum(table[key] for key in table if isinstance(key, tuple)) == 1


@pytest.mark.parametrize("ours, agree", [(1, False), (2, True)])
def test_min_points_is_the_bar_for_bricklint(ours, agree):
    key = (INV, "A", "N")
    _, lines = compare_access.compare({key: ours}, {key: 1}, min_points=2)
    assert (lines == []) == agree


def test_a_pin_bricklint_did_not_judge_fails():
    with pytest.raises(ReadError, match="judged no pin"):
        compare_access.compare({}, {(INV, "A", "N"): 1}, min_points=1)


@pytest.mark.parametrize("ours, theirs, side", [(3, 2, "more"), (2, 3, "fewer"), (2, 2, "same")])
def test_counts_above_and_below(ours, theirs, side):
    table, lines = compare_access.compare({(INV, "A", "N"): ours}, {(INV, "A", "N"): theirs}, min_points=1)
    assert lines == []
    assert {key: table[key] for key in ("same", "more", "fewer")} == {
        key: int(key == side) for key in ("same", "more", "fewer")}


def test_report_counts():
    table = {(True, True): 5, (True, False): 1, (False, True): 2, (False, False): 0, "same": 4, "more": 3, "fewer": 1}
    text = compare_access.report(table, ["x"])
    assert text.splitlines()[-1] == "agreement: 5 of 8"
    assert "reached by OpenROAD only: 2" in text
