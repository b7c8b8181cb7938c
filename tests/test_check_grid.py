import os
from pathlib import Path

import klayout.db as db
import pytest

from brick7.generate import build
from bricklint import checks
from bricklint.model import ERROR, FAIL, PASS, Cell, Library, Macro, Pin, ReadError, Site
from bricklint.readers import read_gds, read_lef_file, read_library

ROOT = Path(__file__).resolve().parents[1]
SIX = ["brick7__inv_1", "brick7__tap_1", "brick7__fill_1", "brick7__fill_2", "brick7__fill_4", "brick7__fill_8"]
SITE_LEF = ROOT / "lef" / "brick7_site.lef"


def nm(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))


def make_cell(rules, shapes=None, pins=None, obs=None, size=(1.38, 2.38), **header):
    """A three-site cell: rails on met1 and li1, and a signal pin A on li1 across track x 0.23 and y 0.85."""
    width = size[0] if size else 1.38
    if shapes is None:
        shapes = {"met1": box(0, -0.24, width, 0.24) + box(0, 2.14, width, 2.62),
                  "li1": box(0, -0.085, width, 0.085) + box(0.145, 0.765, 0.435, 1.095)}
    if pins is None:
        pins = {"A": Pin("A", "SIGNAL", "INPUT", {"li1": box(0.145, 0.765, 0.435, 1.095)}),
                "VGND": Pin("VGND", "GROUND", "INOUT", {"met1": box(0, -0.24, width, 0.24)})}
    fields = {"cls": "CORE", "site": "brick7_site", "size": size, **header}
    macro = Macro("cell", "test.lef", pins=pins, obs=obs or {}, **fields)
    vertices = {rules.layer(layer): region for layer, region in shapes.items()}
    return Cell("cell", regions=dict(shapes), vertices=vertices, macro=macro, gds_path="test.gds")


def site(cls="CORE", symmetry=("Y",), size=(0.46, 2.38), name="brick7_site"):
    return Site(name, "site.lef", 4, cls, symmetry, size)


def judge(rules, cell, sites=None):
    sites = {"brick7_site": site()} if sites is None else sites
    library = Library(rules, {cell.name: cell}, dbu=rules.dbu, sites=sites)
    return checks.run("grid", library, [cell.name])[cell.name]


def signal(shapes, use="SIGNAL"):
    return {"A": Pin("A", use, "INPUT", shapes)}


# passing cells

def test_clean_cell_passes(rules):
    result = judge(rules, make_cell(rules))
    assert result.status == PASS, [finding.text() for finding in result.findings]


def test_brick7_cells_pass(rules, tmp_path):
    paths = [build(name, rules).write(tmp_path / f"{name}.gds") for name in SIX]
    library = read_library(rules, paths, [SITE_LEF] + [ROOT / "lef" / f"{name}.lef" for name in SIX])
    results = checks.run("grid", library, SIX)
    assert {name: result.status for name, result in results.items()} == dict.fromkeys(SIX, PASS)


# manufacturing grid

def test_vertex_on_grid_passes(rules):
    cell = make_cell(rules, shapes={"met1": box(0.235, 0.5, 0.5, 0.7)})
    assert judge(rules, cell).status == PASS


def test_vertex_one_dbu_off(rules):
    cell = make_cell(rules, shapes={"met1": box(0.231, 0.5, 0.5, 0.7)})
    result = judge(rules, cell)
    assert result.status == FAIL
    assert [(finding.rule, finding.layer, finding.x, finding.y) for finding in result.findings] == [
        ("grid.vertex", "met1", 0.231, 0.5), ("grid.vertex", "met1", 0.231, 0.7)]
    assert result.findings[0].value == pytest.approx(0.231 - 0.230)


def test_vertex_hidden_under_another_shape(rules, tmp_path):
    layout = db.Layout()
    layout.dbu = rules.dbu
    top = layout.create_cell("cell")
    shapes = top.shapes(layout.layer(*rules.layer("li1")))
    shapes.insert(db.Box(0, 0, 1000, 1000))
    shapes.insert(db.Box(101, 100, 300, 300))
    layout.write(str(tmp_path / "cell.gds"))
    cell = read_gds(rules, [tmp_path / "cell.gds"])["cell"]
    cell.macro = make_cell(rules).macro
    [first, second] = judge(rules, cell).findings
    assert (first.rule, first.layer, first.x, first.y) == ("grid.vertex", "li1", 0.101, 0.1)
    assert (second.x, second.y) == (0.101, 0.3)


def test_layer_without_a_name(rules):
    cell = make_cell(rules)
    cell.vertices[(81, 4)] = box(0, 0, 0.462, 2.38)
    [found] = [finding for finding in judge(rules, cell).findings if finding.y == 0]
    assert (found.layer, found.value) == ("81/4", pytest.approx(0.462 - 0.460))


@pytest.mark.parametrize("first, second", [(0.001, 0.002), (0.002, 0.001)])
def test_vertices_past_the_list_report_the_worst(rules, first, second):
    # seven boxes with both left vertices off the grid, so ten are listed and four summed up
    region = db.Region()
    for index, offset in enumerate([0.001] * 5 + [first, second]):
        region += box(0.1 * index + offset, 1.0, 0.1 * index + 0.05, 1.1)
    result = judge(rules, make_cell(rules, shapes={"met1": region}))
    assert len(result.findings) == 11
    last = result.findings[-1]
    assert "4 more GDS vertices" in last.message
    assert last.value == pytest.approx(0.502 - 0.500)


def test_lef_pin_vertex_off_grid(rules):
    cell = make_cell(rules, pins=signal({"li1": box(0.146, 0.765, 0.435, 1.095)}))
    result = judge(rules, cell)
    assert [finding.rule for finding in result.findings] == ["grid.vertex"] * 2
    assert all("LEF pin A" in finding.message for finding in result.findings)
    assert result.findings[0].layer == "li1"


def test_lef_obs_vertex_off_grid(rules):
    cell = make_cell(rules, obs={"met1": box(0.5, 0.5, 0.8, 0.804)})
    result = judge(rules, cell)
    assert [finding.rule for finding in result.findings] == ["grid.vertex"] * 2
    assert result.findings[0].value == pytest.approx(0.805 - 0.804)


# site, size and origin

def test_width_of_three_and_a_half_sites(rules):
    result = judge(rules, make_cell(rules, size=(3.5 * 0.46, 2.38)))
    [found] = result.findings
    assert (found.rule, found.layer) == ("grid.width", "boundary")
    assert found.value == pytest.approx(1.61 / 0.46)


def test_width_one_grid_step_over(rules):
    [found] = judge(rules, make_cell(rules, size=(1.385, 2.38))).findings
    assert found.rule == "grid.width"


def test_height_short(rules):
    [found] = judge(rules, make_cell(rules, size=(1.38, 2.375))).findings
    assert found.rule == "grid.height"
    assert found.value == pytest.approx(2.38 - 0.005)


def test_origin_moved(rules):
    [found] = judge(rules, make_cell(rules, origin=(0.0, 0.1))).findings
    assert found.rule == "grid.origin"


@pytest.mark.parametrize("site", ["unithd", None])
def test_wrong_site(rules, site):
    [found] = judge(rules, make_cell(rules, site=site)).findings
    assert found.rule == "grid.site"


@pytest.mark.parametrize("size, words", [
    ((0.465, 2.38), "is 0.465 BY 2.38 um, the template's site is 0.46 BY 2.38 um"),
    ((0.455, 2.38), "is 0.455 BY 2.38 um"),
    ((0.46, 2.385), "is 0.46 BY 2.385 um"),
    ((0.46, 2.375), "is 0.46 BY 2.375 um"),
    ((0.5, 2.0), "is 0.5 BY 2 um"),
])
def test_site_of_another_size(rules, size, words):
    [found] = judge(rules, make_cell(rules), {"brick7_site": site(size=size)}).findings
    assert found.rule == "grid.site"
    assert found.message.startswith(f"SITE brick7_site at site.lef:4 {words}")


@pytest.mark.parametrize("fields, words", [
    ({"symmetry": ("X",)}, "has SYMMETRY X, the template's is Y"),
    ({"symmetry": ("X", "Y")}, "has SYMMETRY X Y, the template's is Y"),
    ({"symmetry": ()}, "has SYMMETRY missing"),
    ({"cls": "PAD"}, "has CLASS PAD, the template's is CORE"),
    ({"cls": None}, "has CLASS missing"),
    ({"size": None}, "has no SIZE"),
])
def test_site_of_another_definition(rules, fields, words):
    [found] = judge(rules, make_cell(rules), {"brick7_site": site(**fields)}).findings
    assert found.rule == "grid.site"
    assert words in found.message


def test_site_faults_are_each_reported(rules):
    findings = judge(rules, make_cell(rules), {"brick7_site": site("PAD", ("X",), (0.5, 2.0))}).findings
    assert [finding.rule for finding in findings] == ["grid.site"] * 3


def test_site_defined_in_no_lef(rules):
    [found] = judge(rules, make_cell(rules), {"unithd": site(name="unithd")}).findings
    assert (found.rule, found.message) == ("grid.site", "SITE brick7_site is defined in no LEF file given")


def test_symmetry_in_another_order_passes(rules):
    data = {**rules.data, "site": {**rules.data["site"], "symmetry": "X Y"}}
    changed = type(rules)(data, rules.path)
    assert judge(changed, make_cell(changed), {"brick7_site": site(symmetry=("Y", "X"))}).status == PASS


def test_site_read_from_lef(rules, tmp_path):
    path = tmp_path / "site.lef"
    path.write_text(SITE_LEF.read_text().replace("SIZE 0.460 BY 2.380", "SIZE 0.460 BY 2.720"))
    library = read_library(rules, [], [path])
    assert library.sites["brick7_site"].fields() == ("CORE", ("Y",), (0.46, 2.72))
    assert library.sites["brick7_site"].line == 4


def test_kit_technology_lef_gives_its_sites(rules):
    tlef = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    macros, sites = read_lef_file(tlef)
    assert macros == {}
    assert {name: site.fields() for name, site in sites.items()} == {
        "unithd": ("CORE", ("Y",), (0.46, 2.72)), "unithddbl": ("CORE", ("Y",), (0.46, 5.44))}


@pytest.mark.parametrize("text, words", [
    ("SITE s\n  SIZE 0.46 2.38 ;\nEND s\n", "site.lef:2: garbled SIZE"),
    ("SITE s\n  SIZE 0.46 BY 2.38 ;\n", "site.lef:1: SITE s has no END"),
    ("SITE s\n  CLASS CORE ;\nEND t\n", "site.lef:3: END t inside SITE s"),
    ("SITE s t\nEND s\n", "site.lef:1: SITE needs one name"),
    ("SITE s\nEND s\nSITE s\nEND s\n", "site.lef:3: SITE s is defined twice"),
    ("PROPERTYDEFINITIONS\n  MACRO kind STRING ;\n", "site.lef:1: PROPERTYDEFINITIONS has no END"),
    ("VERSION 5.7 ;\nEND LIBRARY\n", "site.lef: defines no MACRO and no SITE"),
])
def test_garbled_site_lef_is_error(rules, tmp_path, text, words):
    path = tmp_path / "site.lef"
    path.write_text(text)
    library = read_library(rules, [], [path])
    assert any(words in error for error in library.errors), library.errors


def test_property_definitions_of_macros_are_passed_over(tmp_path):
    path = tmp_path / "site.lef"
    path.write_text("PROPERTYDEFINITIONS\n  MACRO kind STRING ;\nEND PROPERTYDEFINITIONS\nSITE s\n  CLASS CORE ;\nEND s\n")
    macros, sites = read_lef_file(path)
    assert (macros, list(sites)) == ({}, ["s"])


@pytest.mark.parametrize("first, second", [("0.460 BY 2.380", "0.460 BY 2.720"), ("0.460 BY 2.720", "0.460 BY 2.380")])
def test_two_definitions_that_differ_are_error(rules, tmp_path, first, second):
    paths = []
    for index, size in enumerate((first, second)):
        paths.append(tmp_path / f"site{index}.lef")
        paths[-1].write_text(SITE_LEF.read_text().replace("0.460 BY 2.380", size))
    library = read_library(rules, [], paths)
    assert library.errors == [f"{paths[1]}:4: SITE brick7_site differs from its definition in {paths[0]}:4"]


def test_two_equal_definitions_pass(rules, tmp_path):
    copy = tmp_path / "site.lef"
    copy.write_text(SITE_LEF.read_text())
    assert read_library(rules, [], [SITE_LEF, copy]).errors == []


def test_block_skips_the_site_but_not_the_grid(rules):
    cell = make_cell(rules, shapes={"met1": box(0.231, 0.5, 0.5, 0.7)}, size=(1.61, 2.0), cls="BLOCK")
    assert sorted({finding.rule for finding in judge(rules, cell).findings}) == ["grid.vertex"]


# track grid

def test_pin_between_vertical_tracks(rules):
    cell = make_cell(rules, pins=signal({"li1": box(0.3, 0.765, 0.6, 1.095)}))
    [found] = judge(rules, cell).findings
    assert (found.rule, found.layer) == ("grid.pin vertical track", "li1")
    assert found.value == pytest.approx(0.3 - 0.23)
    assert "pin A" in found.message


def test_pin_edge_on_a_track(rules):
    [found] = judge(rules, make_cell(rules, pins=signal({"li1": box(0.23, 0.765, 0.4, 1.095)}))).findings
    assert (found.rule, found.value) == ("grid.pin vertical track", 0)


def test_pin_one_step_over_a_track_passes(rules):
    assert judge(rules, make_cell(rules, pins=signal({"li1": box(0.225, 0.765, 0.4, 1.095)}))).status == PASS


def test_pin_between_free_tracks(rules):
    [found] = judge(rules, make_cell(rules, pins=signal({"li1": box(0.145, 0.9, 0.435, 1.15)}))).findings
    assert found.rule == "grid.pin horizontal track"
    assert found.value == pytest.approx(1.19 - 1.15)


def test_pin_on_a_busy_track_only(rules):
    # y = 0.17 is a met1 track, but it lies under the VGND rail
    [found] = judge(rules, make_cell(rules, pins=signal({"li1": box(0.145, 0.1, 0.435, 0.3)}))).findings
    assert found.rule == "grid.pin horizontal track"
    assert found.value == pytest.approx(0.51 - 0.3)


@pytest.mark.parametrize("bottom, top, value", [(3.5, 3.65, None), (3.6, 3.8, 0.03), (2.4, 2.8, 0.09)])
def test_pin_in_the_upper_row_of_a_double_height_cell(rules, bottom, top, value):
    # the upper row is flipped, so its free tracks lie at 4.76 - y: 2.89, 3.23, 3.57, 3.91 and 4.25
    pins = signal({"li1": box(0.145, bottom, 0.435, top)})
    result = judge(rules, make_cell(rules, pins=pins, size=(1.38, 4.76)))
    found = [item for item in result.findings if item.rule == "grid.pin horizontal track"]
    assert [item.value for item in found] == ([] if value is None else [pytest.approx(value)])


@pytest.mark.parametrize("left, right", [(0.27, 0.75), (0.29, 0.73)])
def test_nearest_track_of_two_shapes(rules, left, right):
    # one shape 0.04 um and the other 0.06 um from a track, in both orders
    shapes = {"li1": box(left, 0.4, 0.6, 0.6) + box(right, 0.4, 1.05, 0.6)}
    [found] = judge(rules, make_cell(rules, pins=signal(shapes))).findings
    assert found.value == pytest.approx(0.27 - 0.23)


def test_track_crossing_another_layer_of_the_pin(rules):
    shapes = {"li1": box(0.3, 0.765, 0.6, 1.095), "met1": box(0.6, 0.765, 0.8, 1.095)}
    assert judge(rules, make_cell(rules, pins=signal(shapes))).status == PASS


def test_pin_without_use_is_a_signal(rules):
    [found] = judge(rules, make_cell(rules, pins=signal({"li1": box(0.3, 0.765, 0.6, 1.095)}, None))).findings
    assert found.rule == "grid.pin vertical track"


@pytest.mark.parametrize("use", ["POWER", "GROUND"])
def test_supply_pins_off_track_pass(rules, use):
    cell = make_cell(rules, pins=signal({"li1": box(0.3, 0.9, 0.6, 1.15)}, use))
    assert judge(rules, cell).status == PASS


def test_pin_without_shapes(rules):
    [found] = judge(rules, make_cell(rules, pins=signal({}))).findings
    assert found.rule == "grid.pin shapes"


# inputs it cannot judge

def test_missing_lef_is_error(rules):
    cell = make_cell(rules)
    cell.macro = None
    result = judge(rules, cell)
    assert result.status == ERROR
    assert "LEF" in result.error


def test_missing_gds_is_error(rules):
    library = read_library(rules, [], [ROOT / "lef" / "brick7__fill_1.lef"])
    result = checks.run("grid", library, ["brick7__fill_1"])["brick7__fill_1"]
    assert result.status == ERROR
    assert "GDS" in result.error


def test_missing_size_is_error(rules):
    assert judge(rules, make_cell(rules, size=None)).status == ERROR
