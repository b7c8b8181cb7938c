import math
import random
from pathlib import Path

import klayout.db as db
import pytest

from brick7.generate import build
from bricklint import checks
from bricklint.checks import abutment
from bricklint.model import ERROR, FAIL, PASS, Cell, Library, Macro
from bricklint.readers import read_library

ROOT = Path(__file__).resolve().parents[1]
BRICK7 = ["brick7__inv_1", "brick7__tap_1", "brick7__fill_1", "brick7__fill_2", "brick7__fill_4", "brick7__fill_8"]
SITE = 460
HEIGHT = 2380


def row_cell(name, sites, shapes=(), rails=("met1", "li1"), lef=True, height=HEIGHT):
    """A row cell in dbu with its rails, the given (layer, shape) pairs, and a LEF macro unless lef is False."""
    width = sites * SITE
    regions = {}
    half = {"met1": 240, "li1": 85}
    for layer in rails:
        for y in (0, height):
            regions.setdefault(layer, db.Region()).insert(db.Box(0, y - half[layer], width, y + half[layer]))
    for layer, shape in shapes:
        regions.setdefault(layer, db.Region()).insert(shape)
    cell = Cell(name, regions={layer: region.merged() for layer, region in regions.items()})
    if lef:
        cell.macro = Macro(name, "cases.lef", cls="CORE", size=(width / 1000, height / 1000))
    else:
        cell.errors.append(f"{name} is in no LEF file given")
    return cell


def library_of(rules, *cells):
    return Library(rules, {cell.name: cell for cell in cells}, dbu=rules.dbu)


def check(library, names=None):
    return abutment.run(library, list(names or library.cells))


def only(result, rule):
    found = [item for item in result.findings if item.rule == rule]
    assert len(found) == 1, [item.text() for item in result.findings]
    return found[0]


# poly boxes 0.15 wide and 0.2 high, their near side this far from an edge

def at_right(sites, depth, bottom=1000, top=1200, layer="poly"):
    right = sites * SITE - depth
    return layer, db.Box(right - 150, bottom, right, top)


def at_left(depth, bottom=1000, top=1200, layer="poly"):
    return layer, db.Box(depth, bottom, depth + 150, top)


def at_top(left, depth, width=150, layer="poly"):
    return layer, db.Box(left, HEIGHT - depth - 200, left + width, HEIGHT - depth)


# brute force: every placement built in full and judged by klayout.db alone

def rail_free(rules, cell, layer):
    region = cell.region(layer)
    key = {"met1": "rails.met1_width", "li1": "rails.li1_width", "mcon": "rails.li1_width"}.get(layer)
    if key is None:
        return region
    width = rules.to_dbu(rules.get(key))
    top = rules.to_dbu(rules.height)
    bands = db.Region()
    for y in (0, top):
        bands.insert(db.Box(-10_000, y - width // 2, 100_000, y + width - width // 2))
    return region - bands


def segment_distance(first, second):
    def to_segment(point, edge):
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        t = max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)))
        return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)
    return min(to_segment(first.p1, second), to_segment(first.p2, second),
               to_segment(second.p1, first), to_segment(second.p2, first))


def spacing(first, second, limit):
    if not first.interacting(second).is_empty():
        return 0.0
    pairs = list(first.separation_check(second, limit).each())
    return min((segment_distance(pair.first, pair.second) for pair in pairs), default=None)


def brute_side(rules, library):
    """(left cell, mirrored, right cell, mirrored, layer, spacing in dbu) of every failing side placement."""
    found = []
    names = sorted(library.cells)
    for left in names:
        for right in names:
            width_left = library.to_dbu(library.cells[left].macro.size[0])
            width_right = library.to_dbu(library.cells[right].macro.size[0])
            for left_mirrored in (False, True):
                for right_mirrored in (False, True):
                    place_left = db.Trans(db.Trans.M90, 0, 0) if left_mirrored else db.Trans(-width_left, 0)
                    place_right = db.Trans(db.Trans.M90, width_right, 0) if right_mirrored else db.Trans(0, 0)
                    for layer, keepout in rules.get("keepout.side").items():
                        distance = spacing(rail_free(rules, library.cells[left], layer).transformed(place_left),
                                           rail_free(rules, library.cells[right], layer).transformed(place_right),
                                           2 * rules.to_dbu(keepout))
                        if distance is not None:
                            found.append((left, left_mirrored, right, right_mirrored, layer, distance))
    return found


def brute_end(rules, library):
    """(lower cell, upper cell, layer, spacing in dbu) of every failing placement across a shared rail."""
    found = []
    names = sorted(library.cells)
    height = rules.to_dbu(rules.height)
    for lower in names:
        for upper in names:
            width_lower = library.to_dbu(library.cells[lower].macro.size[0])
            width_upper = library.to_dbu(library.cells[upper].macro.size[0])
            for rail in (0, 2 * height):
                for mirrored in (False, True):
                    for offset in range(-width_upper // SITE - 1, width_lower // SITE + 2):
                        shift = offset * SITE
                        place = (db.Trans(db.Trans.R180, width_upper + shift, rail) if mirrored
                                 else db.Trans(db.Trans.M0, shift, rail))
                        for layer, keepout in rules.get("keepout.end").items():
                            distance = spacing(rail_free(rules, library.cells[lower], layer),
                                               rail_free(rules, library.cells[upper], layer).transformed(place),
                                               2 * rules.to_dbu(keepout))
                            if distance is not None:
                                found.append((lower, upper, layer, distance))
    return found


def worst_by_cell(rules, library):
    worst = {}
    for left, _, right, _, layer, distance in brute_side(rules, library):
        for cell in (left, right):
            key = (cell, f"abutment.side.{layer}")
            worst[key] = min(worst.get(key, math.inf), distance)
    for lower, upper, layer, distance in brute_end(rules, library):
        for cell in (lower, upper):
            key = (cell, f"abutment.end.{layer}")
            worst[key] = min(worst.get(key, math.inf), distance)
    return {key: round(library.um(value), 4) for key, value in worst.items()}


def random_library(rules, seed):
    """Cells with shapes near their edges, most of them clear of the keep-out but within reach of an intruder."""
    random_numbers = random.Random(seed)
    cells = []
    for number in range(8):
        sites = random_numbers.choice([1, 2, 3])
        width = sites * SITE
        shapes = []
        for _ in range(random_numbers.randint(1, 4)):
            edge = random_numbers.choice(["left", "right", "top", "bottom"])
            keepouts = rules.get("keepout.side" if edge in ("left", "right") else "keepout.end")
            layer = random_numbers.choice(sorted(keepouts))
            keepout = rules.to_dbu(keepouts[layer]) // 5
            intrudes = random_numbers.random() < 0.2
            depth = 5 * (random_numbers.randrange(-3, keepout) if intrudes else
                         random_numbers.randrange(keepout, 2 * keepout))
            across = random_numbers.randrange(10, 40) * 5
            along = random_numbers.randrange(10, 50) * 5
            if edge in ("left", "right"):
                y = random_numbers.randrange(30, (HEIGHT - along) // 5 - 30) * 5
                x = depth if edge == "left" else width - depth - across
                shapes.append((layer, db.Box(x, y, x + across, y + along)))
            else:
                x = random_numbers.randrange(0, max(1, (width - along) // 5)) * 5
                y = depth if edge == "bottom" else HEIGHT - depth - across
                shapes.append((layer, db.Box(x, y, x + along, y + across)))
        cells.append(row_cell(f"cell{number}", sites, shapes))

    # a slanted edge and off-grid boxes near the seams, which the profiles only bound
    slanted = db.Polygon([db.Point(x, y) for x, y in ((SITE - 250, 1400), (SITE - 40, 1400), (SITE - 140, 1500),
                                                      (SITE - 250, 1500))])
    cells.append(row_cell("slanted", 1, [("poly", slanted), ("li1", db.Box(2, 700, 140, 901)),
                                         ("diff", db.Box(120, HEIGHT - 203, 300, HEIGHT - 61))]))
    return library_of(rules, *cells)


# the library

@pytest.fixture(scope="module")
def brick7(rules, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    gds = [build(name, rules).write(folder / f"{name}.gds") for name in BRICK7]
    lef = [ROOT / "lef" / f"{name}.lef" for name in BRICK7]
    return read_library(rules, gds, lef)


def test_brick7_cells_pass(brick7):
    results = checks.run("abutment", brick7, BRICK7)
    assert {name: result.status for name, result in results.items()} == dict.fromkeys(BRICK7, PASS)
    assert abutment.last_stats["placed"] == (2 * len(BRICK7)) ** 2
    assert abutment.last_stats["intruding"] == 0


# side seams

def test_shape_at_its_keepout_passes(rules):
    library = library_of(rules, row_cell("a", 2, [at_right(2, 105)]), row_cell("b", 2, [at_left(105)]))
    assert {result.status for result in check(library).values()} == {PASS}
    assert abutment.last_stats["intruding"] == 0
    assert abutment.last_stats["judged"] == 0


def test_one_grid_step_into_the_keepout_fails(rules):
    library = library_of(rules, row_cell("a", 2, [at_right(2, 100)]), row_cell("b", 2, [at_left(105)]))
    results = check(library)
    found = only(results["b"], "abutment.side.poly")
    assert found.value == pytest.approx(0.205)
    assert "a | b" in found.message
    assert abutment.last_stats["intruding"] == 1


@pytest.mark.parametrize("depth, status", [(155, PASS), (150, FAIL)])
def test_intrusion_against_a_partner_deeper_by_as_much(rules, depth, status):
    # a intrudes by 0.05 and always fails against its own mirror image; b is judged against a
    library = library_of(rules, row_cell("a", 2, [at_right(2, 55)]), row_cell("b", 2, [at_left(depth)]))
    results = check(library)
    assert results["b"].status == status
    assert only(results["a"], "abutment.side.poly").value == pytest.approx(0.11)
    assert abutment.last_stats["judged"] > 0


def test_pair_fails_only_with_one_cell_mirrored(rules):
    library = library_of(rules, row_cell("a", 2, [at_left(55)]), row_cell("b", 2, [at_left(125)]))
    pairs = {(left, left_mirrored, right, right_mirrored)
             for left, left_mirrored, right, right_mirrored, _, _ in brute_side(rules, library) if left != right}
    assert pairs == {("a", True, "b", False), ("b", True, "a", False)}

    found = only(check(library)["b"], "abutment.side.poly")
    assert found.value == pytest.approx(0.18)
    assert "from a in a mirrored | b" in found.message


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("holder", ["a", "b"])
def test_worst_of_two_findings_at_one_seam(rules, order, holder):
    # the holder's right edge intrudes twice, the other cell keeps its keep-out with shapes facing both
    intruding = [at_right(2, 50, 600, 800), at_right(2, 80, 1500, 1700)]
    facing = [at_left(110, 600, 800), at_left(110, 1500, 1700)]
    other = "b" if holder == "a" else "a"
    cells = {holder: row_cell(holder, 2, intruding), other: row_cell(other, 2, facing)}
    found = only(check(library_of(rules, *(cells[name] for name in order)))[other], "abutment.side.poly")
    assert found.value == pytest.approx(0.16)
    assert found.y == pytest.approx(0.7)
    assert found.x == pytest.approx(0.03)
    assert f"from {holder} in {holder} | {other}" in found.message


def test_corner_spacing_worked_by_hand(rules):
    # a's corner at 0.02 from the seam and y = 1.2, b's at 0.105 and y = 1.3: sqrt(0.125^2 + 0.1^2)
    library = library_of(rules, row_cell("a", 2, [at_right(2, 20, 1000, 1200)]),
                         row_cell("b", 2, [at_left(105, 1300, 1500)]))
    found = only(check(library)["b"], "abutment.side.poly")
    assert found.value == pytest.approx(math.hypot(0.125, 0.1), abs=1e-4)
    assert found.value == pytest.approx(0.1601)
    assert (found.x, found.y) == (pytest.approx(0.0425), pytest.approx(1.25))
    assert found.layer == "poly"


def test_loose_profile_does_not_hide_the_worst_partner(rules):
    # off the grid, s is only proven to keep 0.1614 from c and keeps 0.1632; b keeps 0.1629 exactly
    library = library_of(rules, row_cell("b", 2, [at_right(2, 50, 1250, 1400)]),
                         row_cell("c", 2, [at_left(105, 1000, 1200)]),
                         row_cell("s", 2, [at_right(2, 50, 1251, 1400)]))
    found = only(check(library)["c"], "abutment.side.poly")
    assert found.value == pytest.approx(math.hypot(0.155, 0.05), abs=1e-4)
    assert "from b in b | c" in found.message


def test_touching_shapes_fail_outside_the_rail_band(rules):
    # li1 that widens the rail at the edge merges with its mirror image where the rail band ends
    widened = ("li1", db.Box(0, 0, 200, 200))
    result = check(library_of(rules, row_cell("a", 2, [widened])))["a"]
    found = only(result, "abutment.side.li1")
    assert found.value == 0.0
    assert 0.085 <= found.y <= 0.2


def test_rails_merge_across_the_seam(rules):
    assert check(library_of(rules, row_cell("a", 1), row_cell("b", 3)))["a"].status == PASS


def test_stats_count_placements(rules):
    library = library_of(rules, row_cell("a", 2, [at_right(2, 55)]), row_cell("b", 1), row_cell("c", 3))
    check(library)
    stats = abutment.last_stats
    assert stats["placed"] == 36
    assert stats["edges"] == 6
    assert stats["intruding"] == 1
    assert stats["judged"] == 36 - 25
    assert stats["confirmed"] >= 1
    assert stats["seconds"] >= 0
    assert abutment.run.last_stats is stats


# top and bottom edges

@pytest.mark.parametrize("depth, status, value", [(105, PASS, None), (100, FAIL, 0.2), (5, FAIL, 0.01)])
def test_gate_end_against_the_flipped_row(rules, depth, status, value):
    result = check(library_of(rules, row_cell("a", 3, [at_top(600, depth)])))["a"]
    assert result.status == status
    if value is not None:
        found = only(result, "abutment.end.poly")
        assert found.value == pytest.approx(value)
        assert found.y == pytest.approx(2.38)
        assert "in the flipped row above a" in found.message


def test_end_finding_names_the_offset(rules):
    # b's shape sits two sites left of a's, so b is shifted by two sites to meet it; flipped, b only comes
    # within 0.206 of it
    library = library_of(rules, row_cell("a", 4, [at_top(1000, 80, 100)]), row_cell("b", 4, [at_top(100, 110, 100)]))
    found = only(check(library)["b"], "abutment.end.poly")
    assert found.value == pytest.approx(0.19)
    assert "b in the flipped row above a, offset +0.92" in found.message
    # halfway between a's shape, 0.08 below the rail, and b's mirror image 0.11 above it
    assert (found.x, found.y) == (pytest.approx(0.14), pytest.approx(2.365))


def test_double_height_cell_meets_the_rows_at_its_own_top(rules):
    middle = [("met1", db.Box(0, HEIGHT - 240, 920, HEIGHT + 240)), ("li1", db.Box(0, HEIGHT - 85, 920, HEIGHT + 85))]
    gate = ("poly", db.Box(300, 2 * HEIGHT - 250, 450, 2 * HEIGHT - 50))
    tall = row_cell("tall", 2, middle + [gate], height=2 * HEIGHT)
    results = check(library_of(rules, tall, row_cell("a", 1)))
    assert results["a"].status == PASS
    found = only(results["tall"], "abutment.end.poly")
    assert found.value == pytest.approx(0.1)
    assert found.y == pytest.approx(4.76)
    assert [item.rule for item in results["tall"].findings] == ["abutment.end.poly"]


def test_cells_above_a_double_height_cell_meet_it_unflipped(rules):
    # the tall cell ends on its VGND rail at the top, so only a bottom edge or another double-height top meets it
    middle = [("met1", db.Box(0, HEIGHT - 240, 920, HEIGHT + 240)), ("li1", db.Box(0, HEIGHT - 85, 920, HEIGHT + 85))]
    gate = ("poly", db.Box(300, 2 * HEIGHT - 290, 450, 2 * HEIGHT - 90))
    tall = row_cell("tall", 2, middle + [gate], height=2 * HEIGHT)
    low = row_cell("low", 2, [("poly", db.Box(300, 110, 450, 310))])
    high = row_cell("high", 2, [at_top(300, 110)])
    results = check(library_of(rules, tall, low, high))

    assert results["high"].status == PASS
    found = only(results["low"], "abutment.end.poly")
    assert found.value == pytest.approx(0.2)
    assert "low in the row above tall, offset +0.00" in found.message
    assert found.y == pytest.approx(0.01)
    assert only(results["tall"], "abutment.end.poly").value == pytest.approx(0.18)


# screening against every placement

@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_screening_drops_no_failing_placement(rules, seed):
    library = random_library(rules, seed)
    expected = worst_by_cell(rules, library)
    assert expected, "the constructed library should have failing placements"
    results = check(library)
    found = {(name, item.rule): item.value for name, result in results.items() for item in result.findings}
    assert found == expected
    stats = abutment.last_stats
    assert stats["intruding"] < stats["edges"] and stats["end_intruding"] < stats["end_edges"]
    for name, result in results.items():
        assert result.status == (FAIL if any(cell == name for cell, _ in expected) else PASS)


# cells that cannot be judged

def test_cell_without_lef_is_error(rules):
    library = library_of(rules, row_cell("a", 2), row_cell("b", 2, lef=False))
    results = check(library)
    assert results["b"].status == ERROR
    assert "LEF" in results["b"].error
    assert results["a"].status == PASS


def test_row_cell_without_met1_is_error_as_its_rails_cannot_be_judged(rules):
    result = check(library_of(rules, row_cell("a", 2, rails=("li1",))))["a"]
    assert result.status == ERROR
    assert "met1" in result.error


def test_met1_rail_short_of_an_edge_fails_as_the_cell_is_readable_but_wrong(rules):
    cell = row_cell("a", 2)
    cell.regions["met1"] = cell.regions["met1"] - db.Region(db.Box(880, 2000, 920, 2700))
    result = check(library_of(rules, cell))["a"]
    assert result.status == FAIL
    found = only(result, "abutment.rail.met1")
    assert found.x == pytest.approx(0.92)
    assert found.y == pytest.approx(2.38)


def test_cell_outside_the_row_passes_and_unknown_cell_is_error(rules):
    block = row_cell("macro", 2)
    block.macro.cls = "BLOCK"
    results = check(library_of(rules, row_cell("a", 2), block), ["a", "macro", "absent"])
    assert results["macro"].status == PASS
    assert results["absent"].status == ERROR


def test_screening_at_the_keepout_and_one_step_past(rules):
    # one edge intrudes by exactly its keep-out, another by one grid step more
    library = library_of(rules, row_cell("exact", 2, [at_right(2, 105)]), row_cell("past", 2, [at_left(100)]),
                         row_cell("clean", 2))
    expected = worst_by_cell(rules, library)
    results = check(library)
    found = {(name, item.rule): item.value for name, result in results.items() for item in result.findings}
    assert found == expected
    assert results["exact"].status == FAIL and results["past"].status == FAIL
    assert results["clean"].status == PASS
    assert abutment.last_stats["intruding"] == 1


@pytest.mark.parametrize("depth, status", [(135, PASS), (55, FAIL)])
def test_npc_of_a_gate_contact_near_the_edge(rules, depth, status):
    # npc 0.1 around a poly licon whose poly keeps 0.105 ends 0.055 from the edge; mirrored
    # against itself that is 0.11 of npc spacing where npc.2 needs 0.27
    library = library_of(rules, row_cell("gate", 2, [at_left(depth, layer="npc")]))
    result = check(library)["gate"]
    assert result.status == status
    if status == FAIL:
        assert only(result, "abutment.side.npc").value == pytest.approx(2 * 0.055)
