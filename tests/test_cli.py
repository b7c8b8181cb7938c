import glob
import json
import types
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from brick7.generate import build
from bricklint import checks, cli, report
from bricklint.lef import write_lef
from bricklint.model import ERROR, FAIL, PASS, Finding, Result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RULES = str(ROOT / "rules" / "brick7.toml")


@pytest.fixture(scope="module")
def inverter(tmp_path_factory, rules):
    folder = tmp_path_factory.mktemp("inv")
    layout = build("brick7__inv_1", rules)
    return str(layout.write(folder / "brick7__inv_1.gds")), str(write_lef(layout, folder / "brick7__inv_1.lef"))


@pytest.fixture
def fake_checks(monkeypatch):
    """Two stand-in checks, so the command line is tested apart from the real ones."""
    modules = {}

    def install(name, run):
        modules[name] = types.SimpleNamespace(run=run)

    monkeypatch.setattr(checks, "NAMES", ("first", "second"))
    monkeypatch.setattr(checks, "module", lambda name: modules[name])
    return install


def run_cli(capsys, *argv):
    code = cli.main(["check", "--rules", RULES, *argv, "--checks", "first", "second"])
    out, err = capsys.readouterr()
    return code, out, err


def passing(library, cells):
    return {cell: Result.of([]) for cell in cells}


def failing(library, cells):
    return {cell: Result.of([Finding("keepout.side.li1", "li1", 0.05, 1.0, "0.05 from the edge", 0.05)])
            for cell in cells}


def crashing(library, cells):
    raise KeyError("li1")


def test_all_pass(capsys, inverter, fake_checks):
    fake_checks("first", passing)
    fake_checks("second", passing)
    code, out, _ = run_cli(capsys, "--gds", inverter[0], "--lef", inverter[1])
    assert code == 0
    assert "brick7__inv_1  PASS   PASS" in out
    assert out.splitlines()[-1] == "1 cells, 2 checks: 2 PASS, 0 FAIL, 0 ERROR"


def test_fail_exits_1(capsys, inverter, fake_checks):
    fake_checks("first", passing)
    fake_checks("second", failing)
    code, out, _ = run_cli(capsys, "--gds", inverter[0], "--lef", inverter[1])
    assert code == 1
    assert "brick7__inv_1 second FAIL: keepout.side.li1 on li1 at (0.050, 1.000)" in out


def test_crash_is_error(capsys, inverter, fake_checks):
    fake_checks("first", crashing)
    fake_checks("second", failing)
    code, out, _ = run_cli(capsys, "--gds", inverter[0], "--lef", inverter[1])
    assert code == 2
    assert "first ERROR: first crashed: KeyError" in out


def test_garbled_gds_is_error(capsys, inverter, fake_checks):
    fake_checks("first", passing)
    fake_checks("second", passing)
    code, out, _ = run_cli(capsys, "--gds", str(CASES / "garbled.gds2"), "--lef", inverter[1])
    assert code == 2
    assert "garbled.gds2: cannot be read" in out


@pytest.mark.parametrize("case, words", [
    ("garbled.lef", "garbled.lef:5: garbled SIZE"),
    ("unclosed.lef", "unclosed.lef:11: END LIBRARY inside MACRO brick7__inv_1"),
    ("lef/unknown_macro.lef", "unknown_macro.lef:6: unknown statement DRIVE in MACRO case_unknown"),
])
def test_garbled_lef_is_error_with_line(capsys, inverter, fake_checks, case, words):
    fake_checks("first", passing)
    fake_checks("second", passing)
    code, out, _ = run_cli(capsys, "--gds", inverter[0], "--lef", str(CASES / case))
    assert code == 2
    assert words in out


def test_missing_files(capsys, tmp_path, fake_checks):
    fake_checks("first", passing)
    fake_checks("second", passing)
    code, _, err = run_cli(capsys, "--gds", str(tmp_path / "none.gds"), "--lef", str(tmp_path / "none.lef"))
    assert code == 2
    assert "none.gds: no such file" in err


def test_missing_rules(capsys, inverter, tmp_path):
    code = cli.main(["check", "--rules", str(tmp_path / "none.toml"), "--gds", inverter[0], "--lef", inverter[1]])
    assert code == 2
    assert "cannot read" in capsys.readouterr().err


def test_json_and_markers(capsys, tmp_path, inverter, fake_checks):
    fake_checks("first", passing)
    fake_checks("second", failing)
    markers = tmp_path / "lint.lyrdb"
    summary = tmp_path / "lint.json"
    code, _, _ = run_cli(capsys, "--gds", inverter[0], "--lef", inverter[1], "--json", str(summary),
                         "--markers", str(markers))
    data = json.loads(summary.read_text())
    assert data["exit"] == code == 1
    assert data["cells"]["brick7__inv_1"]["second"]["findings"][0]["value"] == 0.05
    assert data["cells"]["brick7__inv_1"]["second"]["findings"][0]["box"] == [0.04, 0.99, 0.06, 1.01]
    database = rdb.ReportDatabase("")
    database.load(str(markers))
    assert database.num_items() == 1
    assert [category.name() for category in database.each_category()] == ["first", "second"]
    assert database.top_cell_name == "brick7__inv_1"
    assert database.original_file == str(Path(inverter[0]).resolve())


def boxed(library, cells):
    return {cell: Result.of([Finding("grid.pin", "li1", 0.29, 0.93, "off track", 0.06, db.DBox(0.145, 0.765, 0.435, 1.095))])
            for cell in cells}


def test_json_box_is_the_marker_box(capsys, tmp_path, inverter, fake_checks):
    fake_checks("first", boxed)
    fake_checks("second", passing)
    summary = tmp_path / "lint.json"
    markers = tmp_path / "lint.lyrdb"
    run_cli(capsys, "--gds", inverter[0], "--lef", inverter[1], "--json", str(summary), "--markers", str(markers))
    [finding] = json.loads(summary.read_text())["cells"]["brick7__inv_1"]["first"]["findings"]
    assert finding["box"] == [0.145, 0.765, 0.435, 1.095]
    database = rdb.ReportDatabase("")
    database.load(str(markers))
    [item] = list(database.each_item())
    assert [str(value) for value in item.each_value()][1] == "box: (0.145,0.765;0.435,1.095)"


def test_markers_of_several_cells_name_every_gds(capsys, tmp_path, inverter, fake_checks, rules):
    fake_checks("first", passing)
    fake_checks("second", passing)
    tap = build("brick7__tap_1", rules)
    gds = str(tap.write(tmp_path / "brick7__tap_1.gds"))
    lef = str(write_lef(tap, tmp_path / "brick7__tap_1.lef"))
    markers = tmp_path / "lint.lyrdb"
    run_cli(capsys, "--gds", inverter[0], gds, "--lef", inverter[1], lef, "--markers", str(markers))
    database = rdb.ReportDatabase("")
    database.load(str(markers))
    assert database.original_file == f"{Path(inverter[0]).resolve()} {Path(gds).resolve()}"
    assert database.top_cell_name == ""


@pytest.mark.parametrize("statuses, code", [
    ((PASS, PASS), 0), ((PASS, FAIL), 1), ((FAIL, PASS), 1), ((FAIL, ERROR), 2), ((ERROR, FAIL), 2), ((ERROR, PASS), 2),
])
def test_exit_code(statuses, code):
    verdicts = {"a": {"first": Result(statuses[0])}, "b": {"first": Result(statuses[1])}}
    assert report.exit_code(verdicts) == code


def test_gds_cell_without_a_macro_is_a_library_finding(capsys, tmp_path, inverter, fake_checks, rules):
    fake_checks("first", passing)
    fake_checks("second", passing)
    tap = str(build("brick7__tap_1", rules).write(tmp_path / "brick7__tap_1.gds"))
    summary = tmp_path / "lint.json"
    code, out, _ = run_cli(capsys, "--gds", inverter[0], tap, "--lef", inverter[1], "--json", str(summary))
    assert code == 1
    assert "brick7__tap_1 library FAIL: in the GDS with no LEF macro" in out
    assert out.splitlines()[-1] == "1 cells, 2 checks: 2 PASS, 0 FAIL, 0 ERROR; 1 library FAIL"
    assert json.loads(summary.read_text())["library"] == [
        {"cell": "brick7__tap_1", "message": "in the GDS with no LEF macro"}]


def test_named_cell_without_a_macro_is_still_an_error(capsys, tmp_path, inverter, rules):
    tap = str(build("brick7__tap_1", rules).write(tmp_path / "brick7__tap_1.gds"))
    code = cli.main(["check", "--rules", RULES, "--gds", inverter[0], tap, "--lef", inverter[1],
                     "--cells", "brick7__tap_1", "--checks", "lefgds"])
    out = capsys.readouterr().out
    assert code == 2
    assert "brick7__tap_1 lefgds ERROR: brick7__tap_1 is in no LEF file given" in out
