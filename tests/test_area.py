import tomllib
from pathlib import Path

import pytest

from bricklint.lefsize import macro_area, macro_size

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def limit(row):
    limits = tomllib.loads((ROOT / "signoff" / "brick7.limits.toml").read_text())
    return next(spec["max"] for spec in limits["spec"] if spec["name"] == row)


# signoff measures a bounding box of every layer, so the placement area is held here
def test_inv_1_area_within_row():
    area = macro_area(ROOT / "lef" / "brick7__inv_1.lef", "brick7__inv_1")
    assert area == pytest.approx(3 * 0.46 * 2.38)
    assert area <= limit("inv_1_area")


def lef(tmp_path, size_line):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO cell\n  CLASS CORE ;\n{size_line}\nEND cell\n")
    return path


def test_one_grid_step_wider_fails(tmp_path):
    # 1.385 x 2.38 = 3.2963 um2, just past 3.29
    assert macro_area(lef(tmp_path, "  SIZE 1.385 BY 2.380 ;"), "cell") > limit("inv_1_area")


def test_four_sites_fail(tmp_path):
    assert macro_area(lef(tmp_path, "  SIZE 1.840 BY 2.380 ;"), "cell") > limit("inv_1_area")


def test_missing_size(tmp_path):
    with pytest.raises(ValueError, match="no SIZE"):
        macro_size(lef(tmp_path, "  SITE brick7_site ;"), "cell")


def test_garbled_size_names_line(tmp_path):
    with pytest.raises(ValueError, match=r"cell.lef:3: garbled SIZE"):
        macro_size(lef(tmp_path, "  SIZE 1.38 2.38 ;"), "cell")


def test_missing_macro(tmp_path):
    with pytest.raises(ValueError, match="no MACRO other"):
        macro_size(lef(tmp_path, "  SIZE 1.38 BY 2.38 ;"), "other")


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        macro_size(tmp_path / "absent.lef", "cell")
