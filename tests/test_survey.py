from pathlib import Path

import pytest

from brick7.generate import build
from bricklint import survey
from bricklint.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]
RULES = str(ROOT / "rules" / "brick7.toml")
SITE = str(ROOT / "lef" / "brick7_site.lef")


@pytest.fixture(scope="module")
def small_library(tmp_path_factory, rules):
    folder = tmp_path_factory.mktemp("library")
    gds, lef = [], []
    for name in ("brick7__inv_1", "brick7__tap_1"):
        layout = build(name, rules)
        gds.append(str(layout.write(folder / f"{name}.gds")))
        lef.append(str(write_lef(layout, folder / f"{name}.lef")))
    return gds, lef


def run(gds, lef, report, *extra, site=SITE):
    lef = [site, *lef] if site else lef
    return survey.main(["--rules", RULES, "--gds", *gds, "--lef", *lef, "--report", str(report), *extra])


def test_matching_report_passes(small_library, tmp_path):
    report = tmp_path / "report.txt"
    assert run(*small_library, report, "--write") == 0
    assert run(*small_library, report) == 0
    assert report.read_text().splitlines()[-1] == "2 cells; failing by check: abutment 0, wells 0, access 0, grid 0, lefgds 0"


def test_changed_report_fails(small_library, tmp_path, capsys):
    report = tmp_path / "report.txt"
    run(*small_library, report, "--write")
    report.write_text(report.read_text().replace("2 cells", "3 cells"))
    assert run(*small_library, report) == 1
    assert "-3 cells" in capsys.readouterr().out


def test_missing_report_fails(small_library, tmp_path):
    assert run(*small_library, tmp_path / "absent.txt") == 2


def test_missing_kit_file_fails(small_library, tmp_path, capsys):
    report = tmp_path / "report.txt"
    run(*small_library, report, "--write")
    gds, lef = small_library
    assert run(gds + [str(tmp_path / "absent.gds")], lef, report) == 2
    assert "absent.gds: no such file" in capsys.readouterr().err


def test_error_is_never_accepted(small_library, tmp_path):
    # a macro whose SIZE is lost cannot be judged, even when the report holds the same ERROR
    gds, lef = small_library
    broken = tmp_path / "brick7__inv_1.lef"
    broken.write_text(Path(lef[0]).read_text().replace("  SIZE 1.380 BY 2.380 ;\n", ""))
    report = tmp_path / "report.txt"
    assert run(gds, [str(broken), lef[1]], report, "--write") == 2
    assert run(gds, [str(broken), lef[1]], report) == 2


def test_gds_cell_without_macro_is_a_finding(small_library, tmp_path):
    gds, lef = small_library
    report = tmp_path / "report.txt"
    assert run(gds, lef[:1], report, "--write") == 0
    assert "brick7__tap_1 library FAIL: in the GDS with no LEF macro" in report.read_text()


def test_site_defined_in_no_lef_is_a_finding(small_library, tmp_path):
    report = tmp_path / "report.txt"
    assert run(*small_library, report, "--write", site=None) == 0
    lines = report.read_text().splitlines()
    assert ("brick7__inv_1 grid FAIL: grid.site on boundary at (0.690, 1.190): SITE brick7_site is defined "
            "in no LEF file given") in lines
    assert "grid.site: 2 cells" in lines
