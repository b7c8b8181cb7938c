import pytest

from brick7.columns import Column, Spans


def track(x):
    return x


@pytest.fixture(scope="module")
def place(rules):
    return Spans(rules).place


def test_contact_gate_contact_by_hand(place):
    # licon 0.17, 0.055 to the gate, gate 0.15: centres 0.085 + 0.055 + 0.075 = 0.215 apart
    columns = place([Column("c", "VGND", "VPWR"), Column("g", "A", "A"), Column("c", "Y", "Y")], 0.26, track)
    assert [round(column.x, 3) for column in columns] == [0.26, 0.475, 0.69]


def test_pads_of_two_nets_keep_poly_spacing(place):
    # two pads of 0.27 with 0.21 between them: 0.48 apart, though the gates alone would need 0.36
    columns = place([Column("g", "S0B", None, pad="n"), Column("g", None, "S0", pad="p")], 1.0, track)
    assert columns[1].x - columns[0].x == pytest.approx(0.48)


def test_pads_of_one_net_may_meet(place):
    columns = place([Column("g", "A", "A", pad="both"), Column("g", "A", "A", pad="both")], 1.0, track)
    assert columns[1].x - columns[0].x == pytest.approx(0.36)


@pytest.mark.parametrize("reach, distance", [("pad", 0.34), ("up", 0.34), ("mid", 0.34)])
def test_pad_keeps_li1_spacing_from_a_strap(reach, distance, place):
    columns = place([Column("c", "N", "N"), Column("g", "A", "A", pad="both", li=reach)], 1.0, track)
    assert columns[1].x - columns[0].x == pytest.approx(distance)


def test_reach_up_keeps_clear_of_a_p_contact(place):
    # a pad reaching y 1.615 overlaps the p contact's li1, so their centres are 0.34 apart
    columns = place([Column("c", "VGND", "VPWR"), Column("g", "S1", "S1", pad="both", li="up")], 1.0, track)
    assert columns[1].x - columns[0].x == pytest.approx(0.34)


def test_break_keeps_diffusion_spacing(place):
    # contact end 0.085 + 0.04, 0.27 between the diffusions, then 0.04 + 0.085 to the next licon
    columns = place([Column("c", "S1B", "S1B"), Column("break"), Column("c", "VGND", "VPWR")], 1.0, track)
    assert columns[2].x - columns[0].x == pytest.approx(0.52)
