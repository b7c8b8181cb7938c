import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import cells
from brick7.generate import build
from bricklint.implants import hvtp_gate_enclosure, poly_licon_to_psdm, poly_licons
from bricklint.readers import read_gds

ROOT = Path(__file__).resolve().parents[1]
BUILT = cells.names()
PLANTED = ROOT / "tests" / "cases" / "tie_psdm_licon9.patch"

# builds cells from a copy of the project, whose brick7 and cells packages replace the project's own
BUILD = """
import sys
from pathlib import Path
import brick7, cells
from brick7.generate import build
from bricklint.rules import load
assert Path(brick7.__file__).is_relative_to(sys.argv[1]) and Path(cells.__file__).is_relative_to(sys.argv[1])
rules = load(f"{sys.argv[1]}/rules/brick7.toml")
for name, path in zip(sys.argv[2::2], sys.argv[3::2]):
    build(name, rules).write(path)
"""
PFET_CELLS = [name for name in cells.names() if not name.startswith(("brick7__tap", "brick7__fill"))]


def regions_with_licon_at(top):
    # licon of 0.17 on a poly pad; psdm starts at 1.125
    regions = {
        "licon": db.Region(db.Box(235, top - 170, 405, top)),
        "poly": db.Region(db.Box(155, top - 220, 485, top + 50)),
        "psdm": db.Region(db.Box(0, 1125, 1380, 2570)),
    }
    return regions


def test_at_limit_passes():
    assert poly_licon_to_psdm(regions_with_licon_at(1015)) == []


def test_one_step_past_fails():
    errors = poly_licon_to_psdm(regions_with_licon_at(1020))
    assert len(errors) == 1
    assert errors[0][2] == pytest.approx(0.105)


def test_overlap_fails():
    assert poly_licon_to_psdm(regions_with_licon_at(1200))


def test_missing_layer_fails():
    regions = regions_with_licon_at(1015)
    del regions["psdm"]
    with pytest.raises(ValueError, match="psdm"):
        poly_licon_to_psdm(regions)


@pytest.mark.parametrize("first, second", [(1015, 1020), (1020, 1015)])
def test_nearest_of_two_licons_is_reported(first, second):
    regions = regions_with_licon_at(first)
    regions["licon"] += db.Region(db.Box(635, second - 170, 805, second))
    regions["poly"] += db.Region(db.Box(555, second - 220, 885, second + 50))
    assert [distance for _, _, distance in poly_licon_to_psdm(regions)] == [pytest.approx(0.105)]


def test_licon_on_diffusion_is_not_judged():
    regions = regions_with_licon_at(1100)
    regions["diff"] = db.Region(db.Box(200, 900, 500, 1110))
    assert poly_licons(regions).is_empty()
    assert poly_licon_to_psdm(regions) == []


@pytest.fixture(scope="module")
def built(tmp_path_factory, rules):
    folder = tmp_path_factory.mktemp("built")
    paths = [build(name, rules).write(folder / f"{name}.gds") for name in BUILT]
    cells = read_gds(rules, paths)
    return {name: cells[name].regions for name in BUILT}


@pytest.mark.parametrize("name", BUILT)
def test_cells_keep_licon_9(built, name):
    regions = built[name]
    if poly_licons(regions).is_empty():
        # a cell with no poly licon contacts no gate, so it must draw no poly at all
        assert regions.get("poly", db.Region()).is_empty()
        return
    assert poly_licon_to_psdm(regions) == []


def test_planted_psdm_breaks_licon_9(tmp_path, rules):
    copy = tmp_path / "copy"
    for folder in ("cells", "src/brick7", "rules"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(PLANTED)], cwd=copy, check=True, capture_output=True)
    names = ["brick7__tie_1"]
    arguments = [part for name in names for part in (name, str(tmp_path / f"{name}.gds"))]
    env = {**os.environ, "PYTHONPATH": f"{copy / 'src'}:{copy}:{ROOT / 'src'}"}
    subprocess.run([sys.executable, "-c", BUILD, str(copy), *arguments],
                   check=True, capture_output=True, env=env, cwd=tmp_path)
    for name in names:
        regions = read_gds(rules, [tmp_path / f"{name}.gds"])[name].regions
        errors = poly_licon_to_psdm(regions)
        assert len(errors) == poly_licons(regions).count() == 2
        assert [distance for _, _, distance in errors] == [pytest.approx(0.10)] * 2


# hvtp.3

def pfet_under_hvtp(below=0.18, beside=0.55):
    # gate from x 0.55 to 0.7 and y 1.25 to 2.0; hvtp sits below and left of it by the given enclosures
    return {
        "poly": db.Region(db.Box(550, 1120, 700, 2130)),
        "diff": db.Region(db.Box(300, 1250, 1000, 2000)),
        "psdm": db.Region(db.Box(0, 1125, 1380, 2570)),
        "hvtp": db.Region(db.Box(550 - round(beside * 1000), 1250 - round(below * 1000), 1380, 2380)),
    }


def test_hvtp_at_limit_passes():
    assert hvtp_gate_enclosure(pfet_under_hvtp()) == []


@pytest.mark.parametrize("below, beside", [(0.175, 0.55), (0.18, 0.175)])
def test_hvtp_one_step_short_fails(below, beside):
    [(x, y, distance)] = hvtp_gate_enclosure(pfet_under_hvtp(below, beside))
    assert (x, y) == pytest.approx((0.625, 1.625))
    assert distance == pytest.approx(0.175)


@pytest.mark.parametrize("below, beside", [(0.175, 0.17), (0.17, 0.175)])
def test_hvtp_least_enclosure_is_reported(below, beside):
    [(_, _, distance)] = hvtp_gate_enclosure(pfet_under_hvtp(below, beside))
    assert distance == pytest.approx(0.17)


@pytest.mark.parametrize("hvtp", [db.Box(800, 1070, 1380, 2380), db.Box(0, 1500, 1380, 2380)])
def test_gate_outside_hvtp_fails(hvtp):
    regions = pfet_under_hvtp()
    regions["hvtp"] = db.Region(hvtp)
    assert [distance for _, _, distance in hvtp_gate_enclosure(regions)] == [0]


def test_nfet_gate_is_not_judged():
    regions = pfet_under_hvtp()
    regions["psdm"] = db.Region(db.Box(0, 2100, 1380, 2570))
    regions["hvtp"] = db.Region(db.Box(0, 2100, 1380, 2380))
    assert hvtp_gate_enclosure(regions) == []


@pytest.mark.parametrize("layer", ["poly", "diff", "psdm", "hvtp"])
def test_hvtp_missing_layer_fails(layer):
    regions = pfet_under_hvtp()
    del regions[layer]
    with pytest.raises(ValueError, match=layer):
        hvtp_gate_enclosure(regions)


@pytest.mark.parametrize("name", PFET_CELLS)
def test_cells_keep_hvtp_3(tmp_path, rules, name):
    path = build(name, rules).write(tmp_path / f"{name}.gds")
    regions = read_gds(rules, [path])[name].regions
    assert not (regions["poly"] & regions["diff"] & regions["psdm"]).is_empty()
    assert hvtp_gate_enclosure(regions) == []
