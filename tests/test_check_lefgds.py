import copy
import re
from pathlib import Path

import pytest

from bricklint import checks
from bricklint.generate import load_generator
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


def inverter():
    return load_generator(INVERTER).build()


def by_rule(result):
    found = {}
    for item in result.findings:
        found.setdefault(item.rule, []).append(item)
    return found


def test_brick7_library_passes(tmp_path, rules):
    gds = [load_generator(name).build().write(tmp_path / f"{name}.gds") for name in LIBRARY]
    lef = [ROOT / "lef" / f"{name}.lef" for name in LIBRARY]
    library = read_library(rules, gds, lef)
    results = checks.run("lefgds", library, list(LIBRARY))
    assert {name: result.status for name, result in results.items()} == {name: PASS for name in LIBRARY}


@pytest.mark.parametrize("dx", [0.1, 0.005])
def test_lef_pin_shifted_off_its_gds_shape(tmp_path, rules, dx):
    result = check(tmp_path, rules, inverter(), shift_pin(committed_lef(), "A", dx))
    assert result.status == FAIL
    found = by_rule(result)

    # pin A is drawn from (0.145, 0.765) to (0.435, 1.095)
    [pin] = found["lefgds.pin"]
    assert pin.layer == "li1"
    assert "LEF pin A" in pin.message
    assert pin.value == pytest.approx(dx * (1.095 - 0.765))
    assert (pin.x, pin.y) == pytest.approx(((0.435 + 0.435 + dx) / 2, (0.765 + 1.095) / 2))

    # the strip it leaves behind is li1 that the LEF no longer describes
    [left_behind] = found["lefgds.obs"]
    assert left_behind.layer == "li1"
    assert left_behind.value == pytest.approx(dx * (1.095 - 0.765))
    assert left_behind.x == pytest.approx((0.145 + 0.145 + dx) / 2)


def test_gds_pin_missing_from_lef(tmp_path, rules):
    result = check(tmp_path, rules, inverter(), drop_pin(committed_lef(), "Y"))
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
    result = check(tmp_path, rules, inverter(), text)
    assert result.status == FAIL
    messages = sorted((item.layer, item.message) for item in by_rule(result)["lefgds.pin"])
    assert messages == [("li1", "GDS pin A has no li1 shape in the LEF (LEF: met1)"),
                        ("met1", "LEF pin A has no GDS pin A on met1_pin under it")]


@pytest.mark.parametrize("reach, status", [(0.0, PASS), (0.005, FAIL)])
def test_li1_past_its_obs(tmp_path, rules, reach, status):
    # the nfet source strap is OBS from (0.095, 0.360) to (0.425, 0.530)
    layout = inverter()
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
    layout = inverter()
    layout.box("li1", 0.85, small, 1.02, small + 0.17)
    layout.box("li1", 0.85, large, 1.02, large + 0.34)
    result = check(tmp_path, rules, layout)
    assert result.status == FAIL
    assert all((item.rule, item.layer) == ("lefgds.obs", "li1") for item in result.findings)
    found = sorted((item.y, item.value) for item in result.findings)
    expected = sorted([(small + 0.17 / 2, 0.17 * 0.17), (large + 0.34 / 2, 0.17 * 0.34)])
    assert found == [pytest.approx(pair) for pair in expected]


def test_met1_outside_every_obs(tmp_path, rules):
    layout = inverter()
    layout.box("met1", 0.5, 1.0, 0.8, 1.2)
    result = check(tmp_path, rules, layout)
    [shape] = result.findings
    assert (shape.rule, shape.layer) == ("lefgds.obs", "met1")
    assert shape.value == pytest.approx(0.3 * 0.2)


@pytest.mark.parametrize("width", [1.840, 1.385])
def test_size_wider_than_boundary(tmp_path, rules, width):
    text = committed_lef().replace("SIZE 1.380 BY 2.380", f"SIZE {width:.3f} BY 2.380")
    result = check(tmp_path, rules, inverter(), text)
    assert result.status == FAIL
    [size] = result.findings
    assert (size.rule, size.layer) == ("lefgds.size", "boundary")
    assert size.value == pytest.approx(width - 1.380)
    assert size.x == pytest.approx((1.380 + width) / 2)


def test_one_site_wider_is_one_site(tmp_path, rules):
    text = committed_lef().replace("SIZE 1.380 BY 2.380", "SIZE 1.840 BY 2.380")
    [size] = check(tmp_path, rules, inverter(), text).findings
    assert size.value == pytest.approx(rules.site_width)


def test_no_boundary_is_a_finding(tmp_path, rules):
    layout = inverter()
    layout.layout.clear_layer(layout.index("boundary"))
    result = check(tmp_path, rules, layout)
    assert result.status == FAIL
    [size] = result.findings
    assert (size.rule, size.layer) == ("lefgds.size", "boundary")
    assert "no boundary shape" in size.message


def test_label_off_every_pin_shape(tmp_path, rules):
    layout = inverter()
    layout.label("li1_label", "A", 1.1, 1.0)
    result = check(tmp_path, rules, layout)
    assert result.status == FAIL
    [label] = result.findings
    assert label.message == "label A on li1_label lies on no li1_pin shape"
    assert (label.x, label.y) == pytest.approx((1.1, 1.0))


def test_missing_lef_is_error(tmp_path, rules):
    result = check(tmp_path, rules, inverter(), lef=False)
    assert result.status == ERROR
    assert "LEF" in result.error


def test_missing_gds_is_error(tmp_path, rules):
    result = check(tmp_path, rules, inverter(), gds=False)
    assert result.status == ERROR
    assert "GDS" in result.error


def test_rule_file_without_a_label_layer_is_error(tmp_path, rules):
    data = copy.deepcopy(rules.data)
    del data["layers"]["met1_label"]
    result = check(tmp_path, Rules(data, rules.path), inverter())
    assert result.status == ERROR
    assert "met1_label" in result.error
