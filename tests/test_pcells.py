import copy

import klayout.db as db
import pytest

from bricklint import pcells
from bricklint.pcells import stack_length
from bricklint.rules import RuleError, validate


@pytest.fixture(scope="module")
def layout(rules):
    layout = db.Layout()
    layout.dbu = rules.dbu
    pcells.register(layout, rules)
    return layout


def nm(value):
    return round(value * 1000)


def draw(layout, rules, **params):
    cell = layout.create_cell("stack", params)
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()
            for name in ("diff", "poly", "licon", "li1")}


def columns(licon):
    return sorted({polygon.bbox().left for polygon in licon.each()})


def test_series_nfet(layout, rules):
    shapes = draw(layout, rules, kind="n", w=0.42, l=0.15, gates=2, contacts="101")

    # contacted end, gate, uncontacted poly space, gate, contacted end
    length = 0.265 + 0.15 + 0.21 + 0.15 + 0.265
    assert length == pytest.approx(1.04)
    assert stack_length(rules, 2, 0.15, "101") == pytest.approx(length)
    assert shapes["diff"].bbox() == db.Box(0, 0, nm(length), nm(0.42))

    # end = licon enclosure 0.04 + licon 0.17 + licon to gate 0.055
    ends = (shapes["diff"] - shapes["poly"]).interacting(shapes["licon"])
    assert ends.count() == 2
    assert all(polygon.area() == nm(0.265) * nm(0.42) for polygon in ends.each())

    assert shapes["licon"].count() == 2
    assert len(columns(shapes["licon"])) == 2
    assert all(polygon.bbox().width() == nm(0.17) for polygon in shapes["licon"].each())

    # gates of 0.15 with 0.13 endcaps above and below the 0.42 diffusion
    gates = [polygon.bbox() for polygon in shapes["poly"].each()]
    assert len(gates) == 2
    for gate in gates:
        assert gate.width() == nm(0.15)
        assert (gate.bottom, gate.top) == (nm(-0.13), nm(0.42 + 0.13))


def test_inv_1_pfet(layout, rules):
    shapes = draw(layout, rules, kind="p", w=0.6, l=0.15, gates=2, contacts="111")

    # the shared drain column is licon to gate 0.055 + licon 0.17 + 0.055
    length = 0.265 + 0.15 + (0.055 + 0.17 + 0.055) + 0.15 + 0.265
    assert length == pytest.approx(1.11)
    assert shapes["diff"].bbox() == db.Box(0, 0, nm(length), nm(0.6))

    # one licon a column, since a second needs 0.06 + 0.17 + 0.17 + 0.17 + 0.06 = 0.63 of width
    assert shapes["licon"].count() == 3
    assert len(columns(shapes["licon"])) == 3
    assert shapes["li1"].count() == 3


@pytest.mark.parametrize("contacts", ["10", "1011", ""])
def test_contacts_of_wrong_length(layout, rules, contacts):
    with pytest.raises(ValueError):
        stack_length(rules, 2, 0.15, contacts)

    # the PCell replaces a wrong string by one contacting every column
    drawn = draw(layout, rules, kind="n", w=0.42, l=0.15, gates=2, contacts=contacts)
    expected = draw(layout, rules, kind="n", w=0.42, l=0.15, gates=2, contacts="111")
    for name in expected:
        assert (drawn[name] ^ expected[name]).is_empty(), name
    assert drawn["diff"].bbox().width() == nm(stack_length(rules, 2, 0.15, "111"))


def test_stack_follows_the_device_rules(rules):
    # licon.11 at 0.06 instead of 0.055 lengthens each of the two contacted ends by 0.005
    data = copy.deepcopy(rules.data)
    data["devices"]["licon_gate"] = 0.06
    wider = validate(data, rules.path)
    assert stack_length(wider, 1, 0.15, "11") == pytest.approx(stack_length(rules, 1, 0.15, "11") + 0.01)
    layout = db.Layout()
    layout.dbu = rules.dbu
    pcells.register(layout, wider)
    assert draw(layout, wider, kind="n", w=0.42, l=0.15, gates=1, contacts="11")["diff"].bbox().width() == nm(0.69)


def test_rule_file_without_device_rules_cannot_draw(rules):
    data = copy.deepcopy(rules.data)
    del data["devices"]
    bare = validate(data, rules.path)
    with pytest.raises(RuleError, match=r"missing key 'devices\."):
        stack_length(bare, 1, 0.15, "11")
    with pytest.raises(RuleError, match=r"missing key 'devices\."):
        pcells.register(db.Layout(), bare)


@pytest.mark.parametrize("value", [0, -0.17, 0.171, "0.17"])
def test_garbled_device_rule_is_an_error(rules, value):
    data = copy.deepcopy(rules.data)
    data["devices"]["licon"] = value
    with pytest.raises(RuleError, match="devices.licon"):
        validate(data, rules.path)


def test_unknown_device_rule_is_an_error(rules):
    data = copy.deepcopy(rules.data)
    data["devices"]["licon_widht"] = 0.17
    with pytest.raises(RuleError, match="unknown key 'devices.licon_widht'"):
        validate(data, rules.path)
