import copy
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from brick7.generate import build
from brick7.template import CellLayout
from bricklint import checks
from bricklint.checks import access
from bricklint.lef import write_lef
from bricklint.model import ERROR, FAIL, PASS
from bricklint.readers import read_library
from bricklint.rules import Rules, validate
from bricklint.rules import load as load_rules

ROOT = Path(__file__).resolve().parents[1]
HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
BRICK7 = load_rules(ROOT / "rules" / "brick7.toml")
LIBRARY = ("brick7__inv_1", "brick7__tap_1", "brick7__fill_1", "brick7__fill_2", "brick7__fill_4", "brick7__fill_8")

# brick7 tracks: x = 0.23 + 0.46 k, half tracks x = 0.46 k, free y = 0.51 ... 1.87; cut 0.17,
# landing 0.23 x 0.29, met1 wire 0.14; met3 y = 0.34 + 0.68 k, met4 x = 0.46 + 0.92 k


def variant(rules, **changes):
    """The rule file with some keys changed, as a second template would give them."""
    data = copy.deepcopy(rules.data)
    for key, value in changes.items():
        *path, name = key.split("__")
        node = data
        for part in path:
            node = node.setdefault(part, {})
        if value is None:
            del node[name]
        else:
            node[name] = value
    return validate(data, rules.path)


def cell_with(*pins, sites=3, extra=()):
    """A brick7 frame with li1 or met1 pins (name, layer, box) and extra drawn boxes (layer, box)."""
    cell = CellLayout(BRICK7, "t_access", sites, pins={name: "input" for name, _, _ in pins})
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
    gds = [build(name, rules).write(tmp_path / f"{name}.gds") for name in LIBRARY]
    lef = [ROOT / "lef" / f"{name}.lef" for name in LIBRARY]
    library = read_library(rules, gds, lef)
    results = checks.run("access", library, list(LIBRARY))
    assert {name: result.status for name, result in results.items()} == {name: PASS for name in LIBRARY}


def test_pin_on_track_passes(tmp_path, rules):
    cut = rules.get("access.cut")
    cell = cell_with(("A", "li1", square(0.69, 0.85, cut)))
    assert check(tmp_path, rules, cell).status == PASS


@pytest.mark.parametrize("dy", [1, -1])
def test_pin_nudged_one_grid_step_off_the_free_track_fails(tmp_path, rules, dy):
    cut = rules.get("access.cut")
    x, y = 0.69, 0.85 + dy * rules.grid
    cell = cell_with(("A", "li1", square(x, y, cut)))
    result = check(tmp_path, rules, cell)
    assert result.status == FAIL
    [found] = result.findings
    assert found.rule == "access.min_points"
    assert found.layer == "li1"
    assert found.value == 0
    assert "pin A" in found.message and "N, FN, FS and S" in found.message
    assert "off the pin" in found.message
    assert (found.x, found.y) == pytest.approx((x, y))


@pytest.mark.parametrize("dx", [1, -1, 23])
def test_pin_off_the_vertical_track_keeps_its_centre(tmp_path, rules, dx):
    # the centre and both enclosure ends of the pin sit on the cut, wherever the pin lies along the track
    cut = rules.get("access.cut")
    cell = cell_with(("A", "li1", square(0.69 + dx * rules.grid, 0.85, cut)))
    assert check(tmp_path, rules, cell).status == PASS


@pytest.mark.parametrize("narrower, status", [(0, PASS), (1, FAIL)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_pin_just_wide_enough_for_the_cut(tmp_path, rules, axis, narrower, status):
    # one grid step short of the cut in either direction, no candidate holds the cut
    cut = rules.get("access.cut")
    left, bottom, right, top = square(0.575, 0.85, cut)
    if axis == "x":
        right = round(right - narrower * rules.grid, 6)
    else:
        top = round(top - narrower * rules.grid, 6)
    result = check(tmp_path, rules, cell_with(("A", "li1", (left, bottom, right, top))))
    assert result.status == status
    if status == FAIL:
        assert result.findings[0].value == 0
        assert "off the pin" in result.findings[0].message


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
@pytest.mark.parametrize("side", ["left", "bottom"])
def test_met1_pin_holds_the_wire(tmp_path, rules, side, shrink, status):
    width = rules.get("access.met1_width")
    box = list(square(0.575, 0.85, width))
    box[0 if side == "left" else 1] = round(box[0 if side == "left" else 1] + shrink, 6)
    result = check(tmp_path, rules, cell_with(("A", "met1", tuple(box))))
    assert result.status == status
    if status == FAIL:
        assert result.findings[0].layer == "met1"
        assert "off the pin" in result.findings[0].message


@pytest.mark.parametrize("gap, status", [(0.14, PASS), (0.135, FAIL)])
def test_met1_pin_beside_other_met1(tmp_path, rules, gap, status):
    width = rules.get("access.met1_width")
    pin = square(0.69, 0.85, width)
    other = (round(pin[2] + gap, 6), 0.6, round(pin[2] + gap + 0.14, 6), 1.1)
    result = check(tmp_path, rules, cell_with(("A", "met1", pin), extra=[("met1", other)]))
    assert result.status == status
    if status == FAIL:
        assert "landing within 0.14 um of other met1" in result.findings[0].message


def test_count_of_access_points(tmp_path, rules):
    # x 0.145 to 0.775 holds the tracks 0.23 and 0.69, the half track 0.46 (also the centre, since
    # fewer than three tracks cross) and the ends 0.23 and 0.69 again, so three x by the free
    # tracks 0.85 and 1.19
    pin = (0.145, 0.765, 0.775, 1.275)
    cell = cell_with(("A", "li1", pin))
    assert check(tmp_path, variant(rules, access__min_points=3 * 2), cell).status == PASS
    result = check(tmp_path, variant(rules, access__min_points=3 * 2 + 1), cell)
    assert result.status == FAIL
    assert [found.value for found in result.findings] == [3 * 2]


def test_centre_is_left_out_over_three_tracks(tmp_path, rules):
    # 0.145 to 1.235 holds the tracks 0.23, 0.69 and 1.15 and the half tracks 0.46 and 0.92; the
    # centre 0.69 is a track and the ends are 0.23 and 1.15, so five x on the track 0.85
    cell = cell_with(("A", "li1", (0.145, 0.765, 1.235, 0.935)))
    gds_path = cell.write(tmp_path / "t_access.gds")
    lef_path = write_lef(cell, tmp_path / "t_access.lef")
    library = read_library(rules, [gds_path], [lef_path])
    counts = access.pin_counts(library, access.Template(library), library.cells["t_access"])
    assert counts == {"A": {"N": 5, "FN": 5, "FS": 5, "S": 5}}


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_two_pins_short_of_points_each_report_their_own(tmp_path, rules, first, second):
    # the first pin has 3 x 2 points, the second 1 x 2
    cell = cell_with((first, "li1", (0.145, 0.765, 0.775, 1.275)), (second, "li1", (1.065, 0.765, 1.235, 1.275)))
    result = check(tmp_path, variant(rules, access__min_points=7), cell)
    values = {re.match(r"pin (\w+)", found.message).group(1): found.value for found in result.findings}
    assert values == {first: 3 * 2, second: 1 * 2}


@pytest.mark.parametrize("symmetry, lost", [
    ("X Y", "FS and S"),
    ("Y", None),
    ("X", "FS"),
    ("", None),
])
def test_access_only_unflipped(tmp_path, rules, symmetry, lost):
    # free tracks only at 0.51 and 0.85 are not symmetric in y; a flip in x keeps the pin's centre
    skewed = variant(rules, tracks__horizontal_free=[0.51, 0.85])
    cut = rules.get("access.cut")
    cell = cell_with(("A", "li1", square(0.575, 0.85, cut)))
    result = check(tmp_path, skewed, cell, symmetry=symmetry)
    if lost is None:
        assert result.status == PASS
        return
    assert result.status == FAIL
    [found] = result.findings
    assert f"placed {lost}," in found.message
    assert "no candidate point falls on the pin" in found.message


def test_every_site_of_a_pitch_wider_than_the_site(tmp_path, rules):
    # a pitch of 1.5 sites puts the tracks at three x offsets across the sites of a row. Unflipped,
    # the pin from 0.605 to 1.235 has the centre 0.92 and the ends 0.69 and 1.15 at every offset,
    # and adds the half track 0.805 at site 1 and 1.035 at site 2. Flipped in x it lies from 0.145
    # to 0.775 in the placed frame, with centre 0.46 and ends 0.23 and 0.69, and adds the half
    # track 0.575 at site 0 and 0.345 at site 2.
    wide = variant(rules, tracks__vertical_pitch=0.69)
    cell = cell_with(("A", "li1", (0.605, 0.765, 1.235, 0.935)))
    gds_path = cell.write(tmp_path / "t_access.gds")
    lef_path = write_lef(cell, tmp_path / "t_access.lef")
    library = read_library(wide, [gds_path], [lef_path])
    counts = access.pin_counts(library, access.Template(library), library.cells["t_access"])["A"]
    unflipped, flipped = (3, 4, 4), (4, 3, 4)
    assert counts == {f"{name} at site {site} mod 3": (flipped if name in ("FN", "S") else unflipped)[site]
                      for name in ("N", "FN", "FS", "S") for site in range(3)}
    result = check(tmp_path, variant(wide, access__min_points=4), cell)
    assert result.status == FAIL
    assert all("mod 3" in found.message for found in result.findings)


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


def upper_pin(tmp_path, rules, box, layer="met3", drawn=(), symmetry="X Y"):
    """A brick7 frame whose pin A lies on one metal above met1 alone, with drawn shapes of that metal."""
    cell = cell_with(("A", "li1", square(0.69, 0.85, 0.17)))
    number = rules.layer(layer) if layer in rules.data["layers"] else None
    for shape in drawn:
        cell.cell.shapes(cell.layout.layer(*number)).insert(db.Box(*(cell.to_dbu(value) for value in shape)))
    gds_path = cell.write(tmp_path / "t_access.gds")
    lef_path = write_lef(cell, tmp_path / "t_access.lef")
    rect = " ".join(f"{value:.3f}" for value in box)
    text = re.sub(r"(PIN A.*?PORT\n)      LAYER li1 ;\n        RECT [^;]*;",
                  lambda match: f"{match.group(1)}      LAYER {layer} ;\n        RECT {rect} ;",
                  lef_path.read_text(), flags=re.S)
    lef_path.write_text(text.replace("SYMMETRY X Y ;", f"SYMMETRY {symmetry} ;"))
    library = read_library(rules, [gds_path], [lef_path])
    return library, checks.run("access", library, ["t_access"])["t_access"]


@pytest.mark.parametrize("shorter, status", [(0, PASS), (1, FAIL)])
def test_met3_pin_just_tall_enough_for_the_wire(tmp_path, rules, shorter, status):
    # met3 runs along x, so the pin's own candidates are y: the met3 track or half track 1.02 in
    # either row of the two that a 0.68 pitch spans, the centre and the ends, all at 1.02 on a pin
    # 0.3 tall, and x on the met4 tracks, half tracks and centre
    box = (0.1, 0.87, 1.28, round(1.17 - shorter * rules.grid, 6))
    library, result = upper_pin(tmp_path, rules, box)
    assert result.status == status
    if status == FAIL:
        assert {(found.layer, found.value) for found in result.findings} == {("met3", 0)}
        assert sum(found.message.count(" mod 2 in row ") for found in result.findings) == 4 * 2 * 2
        assert all("off the pin" in found.message for found in result.findings)


def test_met3_pin_counts_in_every_site_and_row(tmp_path, rules):
    # x from 0.1 to 1.28: met4 tracks 0.46 (sites 0 mod 2) or 0.92 (site 1 mod 2), the half track
    # 0.92 or 0.46, and the centre 0.69; y only 1.02, so three points in every placement
    library, result = upper_pin(tmp_path, rules, (0.1, 0.87, 1.28, 1.17))
    counts = access.pin_counts(library, access.Template(library), library.cells["t_access"])
    labels = [f"{name} at site {site} mod 2 in row {row} mod 2" for name in ("N", "FN", "FS", "S")
              for site in range(2) for row in range(2)]
    assert counts == {"A": {label: 3 for label in labels}}


def test_upper_pin_without_its_tracks_is_error(tmp_path, rules):
    # a met3 pin takes its x from the met4 tracks
    library, result = upper_pin(tmp_path, variant(rules, tracks__met4__pitch=None), (0.1, 0.87, 1.28, 1.17))
    assert result.status == ERROR
    assert "tracks.met4.pitch" in result.error


def test_rule_file_without_met1_width_is_error(tmp_path, rules):
    result = check(tmp_path, variant(rules, access__met1_width=None), cell_with(("A", "li1", square(0.69, 0.85, 0.17))))
    assert result.status == ERROR
    assert "access.met1_width" in result.error


@pytest.mark.parametrize("gap, status", [(0.3, PASS), (0.295, FAIL)])
def test_met3_pin_against_the_drawn_met3(tmp_path, rules, gap, status):
    # with layers.met3 named, the GDS drawing of met3 beside the pin is kept at the met3 spacing
    named = variant(rules, layers__met3=[70, 20])
    pin = (0.1, 0.87, 1.28, 1.17)
    other = (0.1, round(1.17 + gap, 6), 1.28, round(1.17 + gap + 0.3, 6))
    library, result = upper_pin(tmp_path, named, pin, drawn=[pin, other])
    assert result.status == status
    if status == FAIL:
        assert "within spacing of other metal" in result.findings[0].message


def test_met3_pin_missing_from_a_gds_that_names_met3_is_error(tmp_path, rules):
    named = variant(rules, layers__met3=[70, 20])
    library, result = upper_pin(tmp_path, named, (0.1, 0.87, 1.28, 1.17))
    assert result.status == ERROR
    assert "no met3 drawing" in result.error


def test_maximal_rectangles_of_an_l():
    region = db.Region(db.Box(0, 0, 100, 20)) + db.Region(db.Box(0, 0, 20, 80))
    found = sorted((box.left, box.bottom, box.right, box.top) for box in access.maximal_rectangles(region.merged()))
    assert found == [(0, 0, 20, 80), (0, 0, 100, 20)]


def test_hand_count_of_the_kit_inverter():
    # sky130_fd_sc_hd__inv_1 in N, free met1 tracks y = 0.51 ... 2.21, li1 tracks x = 0.23 + 0.46 k.
    #
    # A is one li1 rectangle, x 0.32 to 0.65, y 1.075 to 1.315. Only the free track 1.19 crosses it.
    # No li1 track lies in x; the half track 0.46 does; with fewer than three tracks the centre 0.485
    # is taken; the ends that just hold the cut are 0.405 and 0.565. Each cut is inside the pin and
    # at least 0.17 from Y (its stem starts at x 0.82), and a flat landing at y 1.19 is far from the
    # rails, so A has 4 points.
    #
    # Y has three maximal rectangles: R1 x 0.72 to 1.05, y 0.255 to 0.885; R2 x 0.82 to 1.05,
    # y 0.255 to 2.465; R3 x 0.72 to 1.05, y 1.485 to 2.465.
    # R1 and R3 give x 0.92 (track), 0.885 (centre), 0.805 and 0.965 (ends); R2 gives 0.92 (track),
    # 0.935 (centre), 0.905 and 0.965 (ends). R1 crosses the tracks 0.51 and 0.85, R2 all six,
    # R3 1.53, 1.87 and 2.21. Distinct points: six x at 0.51, 0.85, 1.53, 1.87 and 2.21, four
    # (those of R2) at 1.19, so 34.
    # Rejected, all off the pin: (0.805, 0.85) and (0.885, 0.85), whose cut reaches above R1's top
    # at 0.885 left of the stem, and (0.805, 1.53) and (0.885, 1.53), whose cut reaches below R3's
    # bottom at 1.485. The flat landing keeps 0.155 from either rail at 0.51 and 2.21, so Y has 30.
    rules = load_rules(ROOT / "rules" / "sky130_fd_sc_hd.toml")
    name = "sky130_fd_sc_hd__inv_1"
    library = read_library(rules, [HD / "gds" / "sky130_fd_sc_hd.gds"], [HD / "lef" / "sky130_fd_sc_hd.lef"], [name])
    counts = access.pin_counts(library, access.Template(library), library.cells[name])
    assert {pin: placements["N"] for pin, placements in counts.items()} == {"A": 4, "Y": 30}
    assert checks.run("access", library, [name])[name].status == PASS
