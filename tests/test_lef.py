import re
from pathlib import Path

import klayout.db as db
import pytest

from brick7.generate import build
from brick7.template import CellLayout
from bricklint.lef import write_lef, write_macro

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def inverter(rules):
    return build("brick7__inv_1", rules)


@pytest.fixture(scope="module")
def lef_text(inverter, tmp_path_factory):
    return write_lef(inverter, tmp_path_factory.mktemp("lef") / "brick7__inv_1.lef").read_text()


@pytest.fixture(scope="module")
def gds(inverter, tmp_path_factory):
    layout = db.Layout()
    layout.read(str(inverter.write(tmp_path_factory.mktemp("gds") / "brick7__inv_1.gds")))
    return layout


def nm(value):
    return round(float(value) * 1000)


def rectangles(block):
    """Regions by layer of the LAYER and RECT lines of a PORT or OBS block."""
    regions = {}
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = regions.setdefault(words[1], db.Region())
        elif words[:1] == ["RECT"]:
            layer.insert(db.Box(*(nm(word) for word in words[1:5])))
    return {name: region.merged() for name, region in regions.items()}


def pin_block(text, name):
    return re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", text, re.M | re.S).group(1)


def gds_region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def test_header(lef_text):
    assert "  SIZE 1.380 BY 2.380 ;" in lef_text
    assert "  SITE brick7_site ;" in lef_text
    assert "  CLASS CORE ;" in lef_text


@pytest.mark.parametrize("name", ["A", "Y"])
def test_signal_pin_matches_gds(lef_text, gds, rules, name):
    label = next(shape.text for shape in gds.top_cell().shapes(gds.layer(*rules.layer("li1_label"))).each()
                 if shape.is_text() and shape.text.string == name)
    spot = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
    expected = gds_region(gds, rules.layer("li1_pin")).interacting(spot)
    port = rectangles(pin_block(lef_text, name))
    assert list(port) == ["li1"]
    assert not expected.is_empty()
    assert (port["li1"] ^ expected).is_empty()


def test_li1_covered(lef_text, gds, rules):
    obs = re.search(r"^  OBS\n(.*?)^  END$", lef_text, re.M | re.S).group(1)
    covered = rectangles(obs)["li1"]
    for name in ("A", "Y"):
        covered += rectangles(pin_block(lef_text, name))["li1"]
    for name in ("VGND", "VPWR"):
        covered += rectangles(pin_block(lef_text, name))["met1"]
    assert (gds_region(gds, rules.layer("li1")) - covered).is_empty()


def antenna(text, name, kind):
    return float(re.search(rf"ANTENNA{kind}AREA (\S+) ;", pin_block(text, name)).group(1))


def test_antenna_areas(lef_text):
    # nfet gate plus both pfet fingers, 0.3378
    assert antenna(lef_text, "A", "GATE") == pytest.approx(0.42 * 0.165 + 2 * 0.895 * 0.15, abs=1e-6)

    # nfet drain end plus the shared pfet drain column, 0.3619
    assert antenna(lef_text, "Y", "DIFF") == pytest.approx(0.265 * 0.42 + 0.28 * 0.895, abs=1e-6)


def test_committed_lef_is_current(inverter, tmp_path):
    fresh = write_lef(inverter, tmp_path / "brick7__inv_1.lef")
    assert fresh.read_bytes() == (ROOT / "lef" / "brick7__inv_1.lef").read_bytes()


def test_label_without_pin_shape(rules):
    cell = CellLayout(rules, "brick7__stray", 2, pins={"A": "input"})
    cell.box("li1", 0.145, 0.855, 0.435, 1.275)
    cell.label("li1_label", "A", 0.29, 1.065)
    cell.finish()
    with pytest.raises(ValueError, match="label A"):
        write_macro(cell)
