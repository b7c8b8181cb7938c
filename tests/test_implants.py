import klayout.db as db
import pytest

from bricklint.generate import load_generator
from bricklint.implants import poly_licon_to_psdm
from bricklint.readers import read_gds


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
