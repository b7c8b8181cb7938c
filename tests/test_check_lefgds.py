import copy
import re
from pathlib import Path

import pytest

from brick7.generate import build
from bricklint import checks
from bricklint.model import ERROR, FAIL, PASS
from bricklint.readers import read_library
from bricklint.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ("brick7__inv_1", "brick7__tap_1", "brick7__fill_1", "brick7__fill_2", "brick7__fill_4", "brick7__fill_8")
INVERTER = "brick7__inv_1"


def committed_lef(name=INVERTER):
    return (ROOT / "lef" / f"{name}.lef").read_text()


def pin_block(text, pin):
    return re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)


def shift_pin(text, pin, dx):
    block = pin_block(text, pin)

    def moved(match):
        left, bottom, right, top = (float(value) for value in match.group(1).split())
        return f"RECT {left + dx:.3f} {bottom:.3f} {right + dx:.3f} {top:.3f} ;"

    shifted = re.sub(r"RECT ([-\d. ]+) ;", moved, block.group(0))
    return text[:block.start()] + shifted + text[block.end():]


def drop_pin(text, pin):
    block = pin_block(text, pin)
    return text[:block.start()] + text[block.end():]


def check(tmp_path, rules, layout, lef_text=None, gds=True, lef=True):
    name = layout.name
    gds_path = layout.write(tmp_path / f"{name}.gds")
    lef_path = tmp_path / f"{name}.lef"
    lef_path.write_text(committed_lef(name) if lef_text is None else lef_text)
    library = read_library(rules, [gds_path] if gds else [], [lef_path] if lef else [])
    return checks.run("lefgds", library, [name])[name]


def inverter(rules):
    return build(INVERTER, rules)


def by_rule(result):
    found = {}
    for item in result.findings:
        found.setdefault(item.rule, []).append(item)
    return found


def test_brick7_library_passes(tmp_path, rules):
    gds = [build(name, rules).write(tmp_path / f"{name}.gds") for name in LIBRARY]
    lef = [ROOT / "lef" / f"{name}.lef" for name in LIBRARY]
    library = read_library(rules, gds, lef)
    results = checks.run("lefgds", library, list(LIBRARY))
    assert {name: result.status for name, result in results.items()} == {name: PASS for name in LIBRARY}


@pytest.mark.parametrize("dx", [0.1, 0.005])
def test_lef_pin_shifted_off_its_gds_shape(tmp_path, rules, dx):
    result = check(tmp_path, rules, inverter(rules), shift_pin(committed_lef(), "A", dx))
    assert result.status == FAIL
    found = by_rule(result)

    # pin A is drawn from (0.145, 0.765) to (0.435, 1.095), and its pin square is the whole shape
    off_pin, off_metal = sorted(found["lefgds.pin"], key=lambda item: item.message)
    assert off_metal.layer == "li1"
    assert off_metal.message.startswith("LEF pin A reaches")
    assert off_metal.value == pytest.approx(dx * (1.095 - 0.765))
    assert (off_metal.x, off_metal.y) == pytest.approx(((0.435 + 0.435 + dx) / 2, (0.765 + 1.095) / 2))
    assert off_pin.message.startswith("GDS pin A reaches")

    # the strip it leaves behind is li1 that the LEF no longer describes
    [left_behind] = found["lefgds.obs"]
    assert left_behind.layer == "li1"
    assert left_behind.value == pytest.approx(dx * (1.095 - 0.765))
    assert left_behind.x == pytest.approx((0.145 + 0.145 + dx) / 2)


def kit_style(layout, side=0.17):
    """Pin squares of the kit's kind: one small square under each li1 label instead of the whole shape."""
    index = layout.index("li1_pin")
    layout.layout.clear_layer(index)
    for shape in layout.cell.shapes(layout.index("li1_label")).each():
        x, y = round(shape.text.x * 0.001 / 0.005) * 0.005, round(shape.text.y * 0.001 / 0.005) * 0.005
        layout.box("li1_pin", x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    return layout


def grow_pin(text, pin, right):
    block = pin_block(text, pin)

    def grown(match):
        left, bottom, old_right, top = (float(value) for value in match.group(1).split())
        return f"RECT {left:.3f} {bottom:.3f} {old_right + right:.3f} {top:.3f} ;"

    changed = re.sub(r"RECT ([-\d. ]+) ;", grown, block.group(0), count=1)
    return text[:block.start()] + changed + text[block.end():]


@pytest.mark.parametrize("reach, status", [(0.0, PASS), (0.005, FAIL)])
def test_kit_pin_squares_under_a_whole_lef_pin(tmp_path, rules, reach, status):
    # the LEF pin covers the drawn li1 of A, the GDS marks it by a 0.17 square under its label
    result = check(tmp_path, rules, kit_style(inverter(rules)), grow_pin(committed_lef(), "A", reach))
    assert result.status == status
    if status == FAIL:
        [pin] = result.findings
        assert pin.rule == "lefgds.pin"
        assert pin.message == f"LEF pin A reaches {round(reach * 0.33, 6)} um2 off the drawn li1 labelled A"
        assert pin.value == pytest.approx(reach * (1.095 - 0.765))


@pytest.mark.parametrize("first, second", [("A", "Y"), ("Y", "A")])
def test_two_pins_off_their_metal_each_report_their_own(tmp_path, rules, first, second):
    # the first pin reaches 0.01 past its li1, the second 0.005
    text = grow_pin(grow_pin(committed_lef(), first, 0.01), second, 0.005)
    result = check(tmp_path, rules, kit_style(inverter(rules)), text)
    reach = {re.match(r"LEF pin (\w+)", item.message).group(1): item.value
             for item in result.findings if item.message.startswith("LEF pin")}
    heights = {"A": 1.095 - 0.765, "Y": 2.010 - 0.280}
    assert reach == {first: pytest.approx(0.01 * heights[first]), second: pytest.approx(0.005 * heights[second])}


def test_lef_pin_joined_through_mcon_to_its_label(tmp_path, rules):
    # pin A is labelled on li1 and given on met1 in the LEF, over an mcon
    layout = inverter(rules)
    layout.box("mcon", 0.205, 0.845, 0.375, 1.015)
    layout.box("met1", 0.145, 0.785, 0.435, 1.075)
    text = committed_lef()
    block = pin_block(text, "A")
    text = text[:block.start()] + block.group(0).replace("LAYER li1", "LAYER met1").replace(
        "0.145 0.765 0.435 1.095", "0.145 0.785 0.435 1.075") + text[block.end():]
    # the li1 of A is then under no pin or OBS of the LEF, which is lefgds.obs alone
    assert set(by_rule(check(tmp_path, rules, layout, text))) == {"lefgds.obs"}

    # the same met1 with no mcon is another net
    layout = inverter(rules)
    layout.box("met1", 0.145, 0.785, 0.435, 1.075)
    result = check(tmp_path, rules, layout, text)
    messages = sorted(item.message for item in by_rule(result)["lefgds.pin"])
    assert messages == ["GDS pin A on li1 is not joined to LEF pin A (LEF: met1)",
                        "LEF pin A lies on no drawn met1 of a net labelled A"]


def test_two_labels_on_one_net(tmp_path, rules):
    # a li1 bridge from pin A to pin Y
    layout = inverter(rules)
    layout.box("li1", 0.435, 0.9, 0.605, 1.0)
    result = check(tmp_path, rules, layout)
    shorts = [item for item in result.findings if "one drawn net" in item.message]
    assert [item.message for item in shorts] == ["labels A and Y lie on one drawn net of li1 and met1"]


def test_gds_pin_missing_from_lef(tmp_path, rules):
    result = check(tmp_path, rules, inverter(rules), drop_pin(committed_lef(), "Y"))
    assert result.status == FAIL
    found = by_rule(result)
    [pin] = found["lefgds.pin"]
    assert pin.message == "GDS pin Y is not in the LEF"
    assert pin.layer == "li1"
    [shape] = found["lefgds.obs"]
    assert shape.value == pytest.approx((0.790 - 0.605) * (2.010 - 0.280))


def test_gds_pin_on_another_layer_in_lef(tmp_path, rules):
    text = committed_lef()
    block = pin_block(text, "A")
    text = text[:block.start()] + block.group(0).replace("LAYER li1", "LAYER met1") + text[block.end():]
    result = check(tmp_path, rules, inverter(rules), text)
    assert result.status == FAIL
    messages = sorted((item.layer, item.message) for item in by_rule(result)["lefgds.pin"])
    assert messages == [("li1", "GDS pin A on li1 is not joined to LEF pin A (LEF: met1)"),
                        ("met1", "LEF pin A lies on no drawn met1 of a net labelled A")]


@pytest.mark.parametrize("reach, status", [(0.0, PASS), (0.005, FAIL)])
def test_li1_past_its_obs(tmp_path, rules, reach, status):
    # the nfet source strap is OBS from (0.095, 0.360) to (0.425, 0.530)
    layout = inverter(rules)
    layout.box("li1", 0.095, 0.360, 0.425 + reach, 0.530)
    result = check(tmp_path, rules, layout)
    assert result.status == status
    if status == FAIL:
        [shape] = result.findings
        assert (shape.rule, shape.layer) == ("lefgds.obs", "li1")
        assert shape.value == pytest.approx(0.005 * (0.530 - 0.360))


@pytest.mark.parametrize("small, large", [(0.6, 1.0), (1.0, 0.6)])
def test_two_li1_shapes_outside_every_obs(tmp_path, rules, small, large):
    # both in the free column between Y and the right pfet strap, one 0.17 tall and one 0.34
    layout = inverter(rules)
    layout.box("li1", 0.85, small, 1.02, small + 0.17)
    layout.box("li1", 0.85, large, 1.02, large + 0.34)
    result = check(tmp_path, rules, layout)
    assert result.status == FAIL
    assert all((item.rule, item.layer) == ("lefgds.obs", "li1") for item in result.findings)
    found = sorted((item.y, item.value) for item in result.findings)
    expected = sorted([(small + 0.17 / 2, 0.17 * 0.17), (large + 0.34 / 2, 0.17 * 0.34)])
    assert found == [pytest.approx(pair) for pair in expected]


def test_met1_outside_every_obs(tmp_path, rules):
    layout = inverter(rules)
    layout.box("met1", 0.5, 1.0, 0.8, 1.2)
    result = check(tmp_path, rules, layout)
    [shape] = result.findings
    assert (shape.rule, shape.layer) == ("lefgds.obs", "met1")
    assert shape.value == pytest.approx(0.3 * 0.2)


@pytest.mark.parametrize("width", [1.840, 1.385])
def test_size_wider_than_boundary(tmp_path, rules, width):
    text = committed_lef().replace("SIZE 1.380 BY 2.380", f"SIZE {width:.3f} BY 2.380")
    result = check(tmp_path, rules, inverter(rules), text)
    assert result.status == FAIL
    [size] = result.findings
    assert (size.rule, size.layer) == ("lefgds.size", "boundary")
    assert size.value == pytest.approx(width - 1.380)
    assert size.x == pytest.approx((1.380 + width) / 2)


def test_one_site_wider_is_one_site(tmp_path, rules):
    text = committed_lef().replace("SIZE 1.380 BY 2.380", "SIZE 1.840 BY 2.380")
    [size] = check(tmp_path, rules, inverter(rules), text).findings
    assert size.value == pytest.approx(rules.site_width)


def test_no_boundary_is_a_finding(tmp_path, rules):
    layout = inverter(rules)
    layout.layout.clear_layer(layout.index("boundary"))
    result = check(tmp_path, rules, layout)
    assert result.status == FAIL
    [size] = result.findings
    assert (size.rule, size.layer) == ("lefgds.size", "boundary")
    assert "no boundary shape" in size.message


def test_label_off_every_pin_shape(tmp_path, rules):
    layout = inverter(rules)
    layout.label("li1_label", "A", 1.1, 1.0)
    result = check(tmp_path, rules, layout)
    assert result.status == FAIL
    [label] = result.findings
    assert label.message == "label A on li1_label lies on no li1_pin shape"
    assert (label.x, label.y) == pytest.approx((1.1, 1.0))


def test_missing_lef_is_error(tmp_path, rules):
    result = check(tmp_path, rules, inverter(rules), lef=False)
    assert result.status == ERROR
    assert "LEF" in result.error


def test_missing_gds_is_error(tmp_path, rules):
    result = check(tmp_path, rules, inverter(rules), gds=False)
    assert result.status == ERROR
    assert "GDS" in result.error


def test_rule_file_without_a_label_layer_is_error(tmp_path, rules):
    data = copy.deepcopy(rules.data)
    del data["layers"]["met1_label"]
    result = check(tmp_path, Rules(data, rules.path), inverter(rules))
    assert result.status == ERROR
    assert "met1_label" in result.error


def case_against_committed(case, name):
    """A case file and the committed LEF it was written from, which must differ in the one change only."""
    text = (ROOT / "tests" / "cases" / case).read_text()
    committed = committed_lef(name)
    assert text.splitlines()[1:] != committed.splitlines()[1:]
    return text, committed


def test_tap_cell_without_its_vpb_pin(tmp_path, rules):
    text, committed = case_against_committed("brick7__tap_1_no_vpb.lef", "brick7__tap_1")
    assert drop_pin(committed, "VPB").splitlines()[1:] == text.splitlines()[1:]
    result = check(tmp_path, rules, build("brick7__tap_1", rules), text)
    assert result.status == FAIL
    assert sorted(item.message for item in result.findings) == [
        "GDS well pin VPB on nwell is not in the LEF",
        "the GDS draws nwell but no LEF pin has a nwell shape",
    ]
    assert {item.rule for item in result.findings} == {"lefgds.well"}


def test_delay_cell_with_vnb_moved_down(tmp_path, rules):
    text, committed = case_against_committed("brick7__dly2_1_vnb_down.lef", "brick7__dly2_1")
    result = check(tmp_path, rules, build("brick7__dly2_1", rules), text)
    assert result.status == FAIL
    found = {item.message.split(" reaches")[0]: item for item in result.findings}
    assert set(found) == {"LEF pin VNB on pwell", "GDS well pin VNB"}
    assert found["LEF pin VNB on pwell"].value == pytest.approx(0.09 * 25.76)
    assert found["GDS well pin VNB"].value == pytest.approx(1.03 * 25.76)


def move_pin_y(text, pin, dy):
    block = pin_block(text, pin)

    def moved(match):
        left, bottom, right, top = (float(value) for value in match.group(1).split())
        return f"RECT {left:.3f} {bottom + dy:.3f} {right:.3f} {top + dy:.3f} ;"

    return text[:block.start()] + re.sub(r"RECT ([-\d. ]+) ;", moved, block.group(0)) + text[block.end():]


@pytest.mark.parametrize("pin, dy, status", [
    ("VPB", 0.0, PASS), ("VPB", 0.005, FAIL), ("VPB", -0.005, FAIL),
    ("VNB", 0.0, PASS), ("VNB", 0.005, FAIL), ("VNB", -0.005, FAIL),
])
def test_well_pin_moved_one_grid_step(tmp_path, rules, pin, dy, status):
    result = check(tmp_path, rules, inverter(rules), move_pin_y(committed_lef(), pin, dy))
    assert result.status == status
    if status == FAIL:
        assert {item.rule for item in result.findings} == {"lefgds.well"}
        assert any(item.message.startswith(f"LEF pin {pin} on") for item in result.findings)


def test_empty_well_pin_is_a_finding(tmp_path, rules):
    text = committed_lef()
    block = pin_block(text, "VPB")
    emptied = re.sub(r"      LAYER nwell ;\n        RECT [-\d. ]+ ;\n", "", block.group(0))
    result = check(tmp_path, rules, inverter(rules), text[:block.start()] + emptied + text[block.end():])
    assert result.status == FAIL
    assert "LEF pin VPB has no nwell shape for the GDS well pin on nwell" in [item.message for item in result.findings]


def test_empty_signal_pin_is_error(tmp_path, rules):
    text = committed_lef()
    block = pin_block(text, "A")
    emptied = re.sub(r"      LAYER li1 ;\n        RECT [-\d. ]+ ;\n", "", block.group(0))
    result = check(tmp_path, rules, inverter(rules), text[:block.start()] + emptied + text[block.end():])
    assert result.status == ERROR
    assert "LEF pin A of brick7__inv_1 has no geometry" in result.error


def test_garbled_pin_rectangle_is_error(tmp_path, rules):
    text = committed_lef().replace("RECT 0.145 0.765 0.435 1.095 ;", "RECT 0.145 0.765 0.435 ;")
    result = check(tmp_path, rules, inverter(rules), text)
    assert result.status == ERROR
    assert "LEF" in result.error


def test_rule_file_without_a_lef_well_layer_is_error(tmp_path, rules):
    data = copy.deepcopy(rules.data)
    del data["lef"]["pwell"]
    result = check(tmp_path, Rules(data, rules.path), inverter(rules))
    assert result.status == ERROR
    assert "lef.pwell" in result.error
