from pathlib import Path

import klayout.db as db
import pytest

from bricklint.generate import load_generator
from bricklint.implants import hvtp_gate_enclosure, poly_licon_to_psdm
from bricklint.readers import read_gds

ROOT = Path(__file__).resolve().parents[1]
PFET_CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/layout.py")
                    if not path.parent.name.startswith(("brick7__tap", "brick7__fill")))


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


@pytest.mark.parametrize("name", ["brick7__inv_1", "brick7__dly2_1", "brick7__dly2_2"])
def test_cells_keep_licon_9(tmp_path, rules, name):
    path = load_generator(name).build().write(tmp_path / f"{name}.gds")
    cell = read_gds(rules, [path])[name]
    assert poly_licon_to_psdm(cell.regions) == []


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
    path = load_generator(name).build().write(tmp_path / f"{name}.gds")
    regions = read_gds(rules, [path])[name].regions
    assert not (regions["poly"] & regions["diff"] & regions["psdm"]).is_empty()
    assert hvtp_gate_enclosure(regions) == []
