import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from dco_routed import RoutedError, compare, ring_deck, wire_capacitance  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "dco_ring_spef.txt"
NETS = ["ring[0]", "ring[1]", "ring[2]"]


def test_reads_each_net_through_the_name_map():
    # escaped and plain bus names alike; the coupling entry of ring[0] counts as if to ground
    found = wire_capacitance(CASE.read_text(), NETS)
    assert found["ring[0]"] == pytest.approx(2.5e-15)
    assert found["ring[1]"] == pytest.approx(4.0e-15)
    assert found["ring[2]"] == pytest.approx(1.2e-15)


def test_femtofarad_unit():
    text = CASE.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert wire_capacitance(text, ["ring[1]"])["ring[1]"] == pytest.approx(4.0e-18)


def test_a_missing_net_fails():
    with pytest.raises(RoutedError, match=r"no net ring\[4\]"):
        wire_capacitance(CASE.read_text(), NETS + ["ring[4]"])


@pytest.mark.parametrize("line, garbled", [
    ("1 *10:A 0.001", "1 *10:A 0.0O1"),
    ("1 *10:A 0.001", "1 *10:A"),
    ("*D_NET *2 0.004", "*D_NET *2"),
    ("1 *10:Y *12:A 40.0", "1 *10:Y *12:A forty"),
    ("*I *12:A I *D brick7__dly2_1", "I *12:A"),
    ("*3 ring[2]", "*3 ring[2] extra"),
])
def test_a_garbled_line_fails(line, garbled):
    text = CASE.read_text()
    assert text.count(line) == 1
    with pytest.raises(RoutedError):
        wire_capacitance(text.replace(line, garbled), NETS)


def test_a_total_that_disagrees_with_its_entries_fails():
    text = CASE.read_text().replace("*D_NET *2 0.004", "*D_NET *2 0.008")
    with pytest.raises(RoutedError, match="ring\\[1\\]"):
        wire_capacitance(text, NETS)


def test_no_unit_fails():
    with pytest.raises(RoutedError, match="C_UNIT"):
        wire_capacitance(CASE.read_text().replace("*C_UNIT 1 PF\n", ""), NETS)


def test_difference_by_hand():
    assert compare(5.5, 5.0) == pytest.approx(10.0)
    assert compare(4.5, 5.0) == pytest.approx(-10.0)


def test_deck_puts_each_wire_on_its_net():
    deck = ring_deck(12, "200n", {"ring0": 2.5e-15, "ring4": 1e-15})
    assert "foreach setting 12\n" in deck and "let stop = 200n" in deck
    assert "cwire_ring0 ring0 0 2.5e-15" in deck and "cwire_ring4 ring4 0 1e-15" in deck
    assert deck.index("cwire_ring4") < deck.index(".control")
