import copy
import re
from pathlib import Path

import klayout.db as db
import pytest

from bricklint import checks
from bricklint.checks import access
from bricklint.generate import load_generator
from bricklint.lef import write_lef
from bricklint.model import ERROR, FAIL, PASS
from bricklint.readers import read_library
from bricklint.rules import Rules, validate
from bricklint.template import CellLayout

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ("brick7__inv_1", "brick7__tap_1", "brick7__fill_1", "brick7__fill_2", "brick7__fill_4", "brick7__fill_8")

# brick7 tracks: x = 0.23 + 0.46 k, free y = 0.51 ... 1.87; cut 0.17, landing 0.23 x 0.29


def variant(rules, **changes):
    """The rule file with some keys changed, as a second template would give them."""
    data = copy.deepcopy(rules.data)
    for key, value in changes.items():
        section, name = key.split("__")
        data[section][name] = value
    return validate(data, rules.path)


def cell_with(*pins, sites=3, extra=()):
    """A brick7 frame with li1 or met1 pins (name, layer, box) and extra drawn boxes (layer, box)."""
    cell = CellLayout("t_access", sites, pins={name: "input" for name, _, _ in pins})
    for name, layer, box in pins:
        cell.pin(name, layer, *box)
    for layer, box in extra:
        cell.box(layer, *box)
    return cell.finish()


def check(tmp_path, rules, cell, symmetry=None, gds=True, lef=True):
    gds_path = cell.write(tmp_path / f"{cell.name}.gds")
    lef_path = write_lef(cell, tmp_path / f"{cell.name}.lef")
    if symmetry is not None:
        text = lef_path.read_text()
        text = re.sub(r"  SYMMETRY [^;]*;\n", f"  SYMMETRY {symmetry} ;\n" if symmetry else "", text)
        lef_path.write_text(text)
    library = read_library(rules, [gds_path] if gds else [], [lef_path] if lef else [])
    return checks.run("access", library, [cell.name])[cell.name]


def square(x, y, side):
    return (round(x - side / 2, 6), round(y - side / 2, 6), round(x + side / 2, 6), round(y + side / 2, 6))


def test_brick7_library_passes(tmp_path, rules):
    gds = [load_generator(name).build().write(tmp_path / f"{name}.gds") for name in LIBRARY]
    lef = [ROOT / "lef" / f"{name}.lef" for name in LIBRARY]
    library = read_library(rules, gds, lef)
    results = checks.run("access", library, list(LIBRARY))
    assert {name: result.status for name, result in results.items()} == {name: PASS for name in LIBRARY}


def test_pin_on_track_passes(tmp_path, rules):
    cut = rules.get("access.cut")
    cell = cell_with(("A", "li1", square(0.69, 0.85, cut)))
    assert check(tmp_path, rules, cell).status == PASS


@pytest.mark.parametrize("dx, dy", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_pin_nudged_one_grid_step_fails(tmp_path, rules, dx, dy):
    cut = rules.get("access.cut")
    x, y = 0.69 + dx * rules.grid, 0.85 + dy * rules.grid
    cell = cell_with(("A", "li1", square(x, y, cut)))
    result = check(tmp_path, rules, cell)
    assert result.status == FAIL
    [found] = result.findings
    assert found.rule == "access.min_points"
    assert found.layer == "li1"
    assert found.value == 0
    assert "pin A" in found.message and "N, FN, FS and S" in found.message
    assert (found.x, found.y) == pytest.approx((x, y))


def test_landing_turns_to_clear_the_rail(tmp_path, rules):
    # on the lowest free track the upright landing is 0.125 from VGND, the flat one 0.155
    cut = rules.get("access.cut")
    cell = cell_with(("A", "li1", square(0.69, 0.51, cut)))
    assert check(tmp_path, rules, cell).status == PASS


@pytest.mark.parametrize("rail_top, status", [
    (0.51 - 0.23 / 2 - 0.14, PASS),
    (0.51 - 0.23 / 2 - 0.14 + 0.005, FAIL),
    (0.45, FAIL),
])
def test_landing_near_a_widened_rail(tmp_path, rules, rail_top, status):
    cut = rules.get("access.cut")
    cell = cell_with(("A", "li1", square(0.69, 0.51, cut)), extra=[("met1", (0, 0, 1.38, round(rail_top, 6)))])
    result = check(tmp_path, rules, cell)
    assert result.status == status
    if status == FAIL:
        [found] = result.findings
        assert "landing within 0.14 um of other met1" in found.message
        assert found.value == 0


@pytest.mark.parametrize("gap, status", [(0.17, PASS), (0.165, FAIL)])
def test_cut_beside_other_li1(tmp_path, rules, gap, status):
    cut = rules.get("access.cut")
    pin = square(0.69, 0.85, cut)
    other = (round(pin[2] + gap, 6), pin[1], round(pin[2] + gap + 0.17, 6), pin[3])
    result = check(tmp_path, rules, cell_with(("A", "li1", pin), extra=[("li1", other)]))
    assert result.status == status
    if status == FAIL:
        assert "cut within 0.17 um of other li1" in result.findings[0].message


@pytest.mark.parametrize("step, status", [(0.125, PASS), (0.12, FAIL)])
def test_cut_corner_to_corner_is_measured_euclidean(tmp_path, rules, step, status):
    # 0.125 on both axes is 0.177 apart, 0.12 is 0.170 less a hair
    cut = rules.get("access.cut")
    pin = square(0.69, 0.85, cut)
    corner = (round(pin[2] + step, 6), round(pin[3] + step, 6))
    other = (*corner, round(corner[0] + 0.17, 6), round(corner[1] + 0.17, 6))
    result = check(tmp_path, rules, cell_with(("A", "li1", pin), extra=[("li1", other)]))
    assert result.status == status


@pytest.mark.parametrize("shrink, status", [(0.0, PASS), (0.005, FAIL)])
def test_met1_pin_holds_the_landing(tmp_path, rules, shrink, status):
    width, length = rules.get("access.landing_width"), rules.get("access.landing_length")
    box = (0.69 - length / 2 + shrink, 0.85 - width / 2, 0.69 + length / 2, 0.85 + width / 2)
    cell = cell_with(("A", "met1", tuple(round(value, 6) for value in box)))
    result = check(tmp_path, rules, cell)
    assert result.status == status
    if status == FAIL:
        assert result.findings[0].layer == "met1"


def test_count_of_access_points(tmp_path, rules):
    # two vertical tracks (0.23, 0.69) by two free tracks (0.85, 1.19) fit the cut
    pin = (0.145, 0.765, 0.775, 1.275)
    cell = cell_with(("A", "li1", pin))
    assert check(tmp_path, variant(rules, access__min_points=2 * 2), cell).status == PASS
    result = check(tmp_path, variant(rules, access__min_points=2 * 2 + 1), cell)
    assert result.status == FAIL
    assert [found.value for found in result.findings] == [2 * 2]


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_two_pins_short_of_points_each_report_their_own(tmp_path, rules, first, second):
    # the first pin has 2 x 2 crossings, the second 1 x 2
    cell = cell_with((first, "li1", (0.145, 0.765, 0.775, 1.275)), (second, "li1", (1.065, 0.765, 1.235, 1.275)))
    result = check(tmp_path, variant(rules, access__min_points=5), cell)
    values = {re.match(r"pin (\w+)", found.message).group(1): found.value for found in result.findings}
    assert values == {first: 2 * 2, second: 1 * 2}


@pytest.mark.parametrize("symmetry, lost", [
    ("X Y", "FN, FS and S"),
    ("Y", "FN"),
    ("X", "FS"),
    ("", None),
])
def test_access_only_unmirrored(tmp_path, rules, symmetry, lost):
    # tracks that are not symmetric in the cell: x = 0.115 + 0.46 k, free y only 0.51 and 0.85
    skewed = variant(rules, tracks__vertical_offset=0.115, tracks__horizontal_free=[0.51, 0.85])
    cut = rules.get("access.cut")
    cell = cell_with(("A", "li1", square(0.575, 0.85, cut)))
    result = check(tmp_path, skewed, cell, symmetry=symmetry)
    if lost is None:
        assert result.status == PASS
        return
    assert result.status == FAIL
    [found] = result.findings
    assert f"placed {lost}," in found.message
    assert "no track crossing falls on the pin" in found.message


def test_every_site_of_a_pitch_wider_than_the_site(tmp_path, rules):
    # a pitch of 1.5 sites puts the tracks at three x offsets across the sites of a row
    wide = variant(rules, tracks__vertical_pitch=0.69)
    cut = rules.get("access.cut")
    narrow = check(tmp_path, wide, cell_with(("A", "li1", square(0.69, 0.85, cut))))
    assert narrow.status == FAIL
    assert all("mod 3" in found.message for found in narrow.findings)
    assert sum(found.message.count("site") for found in narrow.findings) == 2 * 4
    broad = cell_with(("A", "li1", (0.23 - cut / 2, 0.765, 0.69 + cut / 2, 0.935)))
    assert check(tmp_path, wide, broad).status == PASS


def test_power_pins_need_no_access(tmp_path, rules):
    assert check(tmp_path, rules, cell_with()).status == PASS


def test_missing_lef_is_error(tmp_path, rules):
    result = check(tmp_path, rules, cell_with(("A", "li1", square(0.69, 0.85, 0.17))), lef=False)
    assert result.status == ERROR
    assert "LEF" in result.error


def test_missing_gds_is_error(tmp_path, rules):
    result = check(tmp_path, rules, cell_with(("A", "li1", square(0.69, 0.85, 0.17))), gds=False)
    assert result.status == ERROR
    assert "GDS" in result.error


def test_missing_met1_is_error(tmp_path, rules):
    cell = cell_with(("A", "li1", square(0.69, 0.85, 0.17)))
    cell.layout.clear_layer(cell.index("met1"))
    result = check(tmp_path, rules, cell)
    assert result.status == ERROR
    assert "met1" in result.error


def test_rule_file_without_access_is_error(tmp_path, rules):
    data = copy.deepcopy(rules.data)
    del data["access"]["cut"]
    result = check(tmp_path, Rules(data, rules.path), cell_with(("A", "li1", square(0.69, 0.85, 0.17))))
    assert result.status == ERROR
    assert "access.cut" in result.error


def test_distance_of_a_box_to_a_slanted_edge():
    box = db.Box(0, 0, 100, 100)
    triangle = db.Polygon([db.Point(200, 100), db.Point(300, 100), db.Point(300, 200)])
    assert access.distance_squared(box, triangle) == 100 * 100
    diagonal = db.Polygon([db.Point(130, 200), db.Point(300, 30), db.Point(300, 200)])
    # the slanted edge x + y = 330 lies (330 - 200) / sqrt(2) from the corner (100, 100)
    assert access.distance_squared(box, diagonal) == pytest.approx((330 - 200) ** 2 / 2)


def test_upper_row_of_a_double_height_cell(tmp_path, rules):
    # the second row is flipped, so its free tracks lie at 2 x 2.38 - 0.51 ... 2 x 2.38 - 1.87
    cut = rules.get("access.cut")

    def status(y):
        cell = cell_with(("A", "li1", square(0.69, y, cut)))
        gds_path = cell.write(tmp_path / "t_access.gds")
        lef_path = write_lef(cell, tmp_path / "t_access.lef")
        lef_path.write_text(lef_path.read_text().replace("BY 2.380", "BY 4.760"))
        library = read_library(rules, [gds_path], [lef_path])
        return checks.run("access", library, ["t_access"])["t_access"].status

    assert status(2 * 2.38 - 1.87) == PASS
    assert status(2 * 2.38 - 1.87 + rules.grid) == FAIL
