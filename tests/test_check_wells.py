import copy
from pathlib import Path

import klayout.db as db
import pytest

import cells
from brick7.generate import build
from bricklint import checks
from bricklint.model import ERROR, FAIL, PASS, Cell, Library, Macro
from bricklint.readers import read_library
from bricklint.rules import validate

ROOT = Path(__file__).resolve().parents[1]
CELLS = cells.names()


def nm(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))


def frame(rules, sites=3, cls="core"):
    """Regions of an empty row cell that shows the edge profile of its class, in dbu."""
    width, height = sites * rules.site_width, rules.height
    overhang = rules.get("nwell.side_overhang")
    regions = {"nwell": box(-overhang, rules.get("nwell.bottom"), width + overhang,
                            height + rules.get("nwell.top_overhang"))}
    for implant in rules.profile_layers(cls):
        regions[implant] = db.Region()
        for bottom, top in rules.get(f"profile.{cls}.{implant}"):
            regions[implant] += box(0, bottom, width, top)
    for layer in ("met1", "li1"):
        half = rules.get(f"rails.{layer}_width") / 2
        regions[layer] = box(0, -half, width, half) + box(0, height - half, width, height + half)
    return width, regions


def judge(rules, regions, width, cls="core", name="cell", rows=1):
    macro = Macro(name, "test.lef", cls="CORE WELLTAP" if cls == "tap" else "CORE", site="brick7_site",
                  size=(width, rows * rules.height))
    cell = Cell(name, regions={layer: region.merged() for layer, region in regions.items()}, macro=macro,
                gds_path="test.gds")
    library = Library(rules, {name: cell}, dbu=rules.dbu)
    return checks.run("wells", library, [name])[name]


def rules_of(result):
    return sorted(finding.rule for finding in result.findings)


@pytest.fixture(scope="module")
def brick7(rules, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = [build(name, rules).write(folder / f"{name}.gds") for name in CELLS]
    return read_library(rules, paths, [ROOT / "lef" / f"{name}.lef" for name in CELLS])


# passing cells

@pytest.mark.parametrize("cls, sites", [("core", 1), ("core", 3), ("tap", 1)])
def test_template_frame_passes(rules, cls, sites):
    width, regions = frame(rules, sites, cls)
    result = judge(rules, regions, width, cls)
    assert result.status == PASS, [finding.text() for finding in result.findings]


@pytest.mark.parametrize("flipped, status", [(True, PASS), (False, FAIL)])
def test_double_height_cell(rules, flipped, status):
    # the upper row must be flipped, as the row above is placed
    width, regions = frame(rules)
    height = nm(rules.height)
    upper = db.Trans(db.Trans.M0, 0, 2 * height) if flipped else db.Trans(0, height)
    doubled = {layer: region + region.transformed(upper) for layer, region in regions.items()}
    assert judge(rules, doubled, width, rows=2).status == status


def test_brick7_cells_pass(brick7):
    results = checks.run("wells", brick7, CELLS)
    assert {name: result.status for name, result in results.items()} == dict.fromkeys(CELLS, PASS)


# nwell

def test_nwell_overhang_short(rules):
    width, regions = frame(rules)
    regions["nwell"] -= box(-1, 0, -0.185, 3)
    result = judge(rules, regions, width)
    assert result.status == FAIL
    [found] = result.findings
    assert (found.rule, found.layer, found.x) == ("wells.nwell overhang", "nwell", 0.0)
    assert found.value == pytest.approx(0.19 - 0.005)
    assert "left edge" in found.message and "from y 1.03 to 2.57 um" in found.message


def test_nwell_overhang_long(rules):
    width, regions = frame(rules)
    regions["nwell"] += box(width, 1.03, width + 0.195, 2.57)
    [found] = judge(rules, regions, width).findings
    assert (found.rule, found.x) == ("wells.nwell overhang", pytest.approx(width))
    assert found.value == pytest.approx(0.19 + 0.005)


def test_well_gap_at_right_edge(rules):
    width, regions = frame(rules)
    regions["nwell"] -= box(width - 0.2, 0, width + 1, 3)
    [found] = judge(rules, regions, width).findings
    assert found.rule == "wells.nwell overhang"
    assert "right edge" in found.message
    assert found.value == pytest.approx(-0.2)


def test_well_notch_at_edge(rules):
    width, regions = frame(rules)
    regions["nwell"] -= box(-1, 1.5, 0.05, 1.8)
    [found] = judge(rules, regions, width).findings
    assert found.rule == "wells.nwell overhang"
    assert "left edge from y 1.5 to 1.8 um" in found.message
    assert found.value == pytest.approx(-0.05)


def test_nwell_slit_past_edge(rules):
    # the piece at the edge stops at 0.1, a separate strip carries on to 0.19
    width, regions = frame(rules)
    regions["nwell"] -= box(-0.15, 1.03, -0.1, 2.57)
    [found] = judge(rules, regions, width).findings
    assert (found.rule, found.value) == ("wells.nwell overhang", pytest.approx(0.1))


def test_sloped_overhang_reports_its_least(rules):
    width, regions = frame(rules)
    slope = db.Polygon([db.Point(-190, 1030), db.Point(-100, 2570), db.Point(-300, 2570), db.Point(-300, 1030)])
    regions["nwell"] -= db.Region(slope)
    [found] = judge(rules, regions, width).findings
    assert found.value == pytest.approx(0.19 - 0.09)


@pytest.mark.parametrize("first, second", [(0.185, 0.18), (0.18, 0.185)])
def test_least_overhang_is_reported(rules, first, second):
    width, regions = frame(rules)
    regions["nwell"] -= box(-1, 1.0, -first, 1.8) + box(-1, 1.8, -second, 3)
    [found] = judge(rules, regions, width).findings
    assert found.value == pytest.approx(0.19 - 0.01)
    assert "from y 1.03 to 2.57 um" in found.message


def test_nwell_below_its_band_at_edge(rules):
    width, regions = frame(rules)
    regions["nwell"] += box(0, 0.9, 0.2, 1.03)
    [found] = judge(rules, regions, width).findings
    assert (found.rule, found.value) == ("wells.nwell outside band", 0)
    assert "left edge from y 0.9 to 1.03 um" in found.message


def test_nwell_below_its_band_clear_of_edge_passes(rules):
    width, regions = frame(rules)
    regions["nwell"] += box(rules.get("nwell.side_overhang"), 0.9, 0.4, 1.03)
    assert judge(rules, regions, width).status == PASS


def test_nwell_below_its_band_near_edge(rules):
    width, regions = frame(rules)
    regions["nwell"] += box(0.185, 0.9, 0.4, 1.03)
    [found] = judge(rules, regions, width).findings
    assert (found.rule, found.value) == ("wells.nwell outside band", pytest.approx(0.19 - 0.005))


# implants

def test_implant_short_of_edge(rules):
    width, regions = frame(rules)
    regions["nsdm"] -= box(-1, -1, 0.005, 3)
    [found] = judge(rules, regions, width).findings
    assert (found.rule, found.layer) == ("wells.nsdm edge", "nsdm")
    assert found.value == pytest.approx(-0.005)
    assert "left edge from y -0.19 to 1.125 um" in found.message


def test_implant_past_edge(rules):
    width, regions = frame(rules)
    regions["psdm"] += box(width, 1.125, width + 0.005, 2.57)
    [found] = judge(rules, regions, width).findings
    assert (found.rule, found.value) == ("wells.psdm edge", pytest.approx(0.005))
    assert "right edge" in found.message


def test_tap_without_its_band(rules):
    width, regions = frame(rules, 1, "tap")
    low, high = rules.get("profile.tap.nsdm")[1]
    regions["nsdm"] -= box(-1, low, width + 1, high)
    regions["psdm"] += box(0, low, width, high)
    result = judge(rules, regions, width, "tap")
    assert rules_of(result) == ["wells.nsdm edge"] * 2 + ["wells.psdm in nsdm band"] * 2
    assert all(f"from y {low:g} to {high:g} um" in finding.message for finding in result.findings)


def test_tap_drawn_with_core_profile(rules):
    width, regions = frame(rules, 1, "core")
    assert judge(rules, regions, width, "tap").status == FAIL


def test_core_drawn_with_tap_profile(rules):
    width, regions = frame(rules, 1, "tap")
    assert judge(rules, regions, width, "core").status == FAIL


def pocket(rules, depth):
    """psdm pocket in the nsdm band, depth um inside the left edge, with nsdm kept between."""
    width, regions = frame(rules)
    regions["nsdm"] -= box(depth, 0.3, 0.6, 0.6)
    regions["psdm"] += box(depth, 0.3, 0.6, 0.6)
    return judge(rules, regions, width)


def test_other_implant_at_band_depth_passes(rules):
    assert pocket(rules, rules.get("implants.end_overhang")).status == PASS


def test_other_implant_inside_band_depth(rules):
    result = pocket(rules, rules.get("implants.end_overhang") - 0.005)
    assert rules_of(result) == ["wells.nsdm depth", "wells.psdm in nsdm band"]
    depth, other = sorted(result.findings, key=lambda finding: finding.rule)
    assert depth.value == pytest.approx(0.19 - 0.005)
    assert other.value == pytest.approx(0.19 - 0.005)


def test_implant_outside_every_band(rules):
    width, regions = frame(rules)
    regions["nsdm"] += box(0, -0.195, width, -0.19)
    result = judge(rules, regions, width)
    assert rules_of(result) == ["wells.nsdm outside band"] * 2


# hvtp

def test_hvtp_short_of_edge(rules):
    width, regions = frame(rules)
    regions["hvtp"] -= box(width - 0.005, 0, width + 1, 3)
    [found] = judge(rules, regions, width).findings
    assert (found.rule, found.layer) == ("wells.hvtp edge", "hvtp")
    assert found.value == pytest.approx(-0.005)
    assert "right edge from y 1.07 to 2.38 um" in found.message


# notches from y 1.3 to 1.6 and from 1.6 to 1.9, each leaving hvtp the given depth inside the left edge
@pytest.mark.parametrize("first, second, least", [
    (0.19, 0.19, None), (0.185, 0.19, 0.185), (0.18, 0.185, 0.18), (0.185, 0.18, 0.18),
])
def test_hvtp_depth(rules, first, second, least):
    width, regions = frame(rules)
    regions["hvtp"] -= box(first, 1.3, 0.6, 1.6) + box(second, 1.6, 0.6, 1.9)
    found = judge(rules, regions, width).findings
    expected = [] if least is None else [least]
    assert [finding.rule for finding in found] == ["wells.hvtp depth"] * len(expected)
    assert [finding.value for finding in found] == pytest.approx(expected)


def test_hvtp_gap_in_band(rules):
    width, regions = frame(rules)
    regions["hvtp"] -= box(-1, 1.5, width + 1, 1.8)
    result = judge(rules, regions, width)
    assert rules_of(result) == ["wells.hvtp edge"] * 2
    assert all("no hvtp" in finding.message and "from y 1.5 to 1.8 um" in finding.message
               for finding in result.findings)


@pytest.mark.parametrize("inset, expected", [(0.19, []), (0.185, ["wells.hvtp outside band"])])
def test_hvtp_below_its_band(rules, inset, expected):
    width, regions = frame(rules)
    regions["hvtp"] += box(inset, 0.9, 0.6, 1.07)
    assert rules_of(judge(rules, regions, width)) == expected


def test_profile_without_hvtp_ignores_it(rules):
    data = copy.deepcopy(rules.data)
    for cls in ("core", "tap"):
        del data["profile"][cls]["hvtp"]
    plain = validate(data)
    width, regions = frame(plain)
    assert "hvtp" not in regions
    assert judge(plain, regions, width).status == PASS
    regions["hvtp"] = box(0, 0.5, 0.1, 0.9)
    assert judge(plain, regions, width).status == PASS


# rails

def test_rail_too_narrow(rules):
    width, regions = frame(rules)
    regions["met1"] -= box(-1, 0.235, width + 1, 0.3)
    result = judge(rules, regions, width)
    assert rules_of(result) == ["wells.met1 rail edge"] * 2
    assert all("from y 0.235 to 0.24 um" in finding.message for finding in result.findings)
    assert all(finding.value is None for finding in result.findings)


def test_rail_too_wide(rules):
    width, regions = frame(rules)
    regions["li1"] += box(0, 2.38 + 0.085, width, 2.38 + 0.09)
    result = judge(rules, regions, width)
    assert rules_of(result) == ["wells.li1 outside rails"] * 2


def test_rail_short_of_edge(rules):
    width, regions = frame(rules)
    regions["li1"] -= box(width - 0.005, -1, width + 1, 0.1)
    [found] = judge(rules, regions, width).findings
    assert (found.rule, found.value) == ("wells.li1 rail edge", pytest.approx(-0.005))


def test_shape_touching_edge_off_the_rails(rules):
    width, regions = frame(rules)
    regions["li1"] += box(0, 1.0, 0.17, 1.2)
    [found] = judge(rules, regions, width).findings
    assert found.rule == "wells.li1 outside rails"


# built cells

def test_inverter_with_well_gap_fails(brick7):
    cell = brick7.cells["brick7__inv_1"]
    regions = dict(cell.regions)
    cell.regions = {**regions, "nwell": regions["nwell"] - box(1.38 - 0.2, -10, 10, 10)}
    try:
        result = checks.run("wells", brick7, [cell.name])[cell.name]
    finally:
        cell.regions = regions
    [found] = result.findings
    assert found.rule == "wells.nwell overhang"
    assert found.value == pytest.approx(-0.2)


# inputs it cannot judge

@pytest.mark.parametrize("layer", ["psdm", "hvtp"])
def test_missing_layer_is_error(rules, layer):
    width, regions = frame(rules)
    del regions[layer]
    result = judge(rules, regions, width)
    assert result.status == ERROR
    assert layer in result.error


def test_missing_lef_is_error(rules, tmp_path):
    library = read_library(rules, [build("brick7__fill_1", rules).write(tmp_path / "fill.gds")], [])
    result = checks.run("wells", library, ["brick7__fill_1"])["brick7__fill_1"]
    assert result.status == ERROR
    assert "LEF" in result.error


def test_missing_gds_is_error(rules):
    library = read_library(rules, [], [ROOT / "lef" / "brick7__fill_1.lef"])
    assert checks.run("wells", library, ["brick7__fill_1"])["brick7__fill_1"].status == ERROR


def test_block_is_error(rules):
    width, regions = frame(rules)
    cell = Cell("block", regions=regions, macro=Macro("block", "test.lef", cls="BLOCK", size=(width, 2.38)))
    library = Library(rules, {"block": cell}, dbu=rules.dbu)
    assert checks.run("wells", library, ["block"])["block"].status == ERROR
