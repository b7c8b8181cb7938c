import os
import subprocess
import sys
from pathlib import Path

import pytest

from brick7.generate import build
from bricklint import checks, cli, survey
from bricklint.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RULES = ROOT / "rules" / "brick7.toml"
SITE = ROOT / "lef" / "brick7_site.lef"


@pytest.fixture(scope="module")
def inverter(tmp_path_factory, rules):
    folder = tmp_path_factory.mktemp("inv")
    layout = build("brick7__inv_1", rules)
    return str(layout.write(folder / "brick7__inv_1.gds")), str(write_lef(layout, folder / "brick7__inv_1.lef"))


def command(tmp_path, module, *argv, **environment):
    """A fresh run of a command as a new user makes it, with an empty HOME."""
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    env = {**os.environ, "HOME": str(home), "PYTHONPATH": f"{ROOT / 'src'}:{ROOT}"}
    for name, value in environment.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    done = subprocess.run([sys.executable, "-m", module, *map(str, argv)], capture_output=True, text=True,
                          cwd=tmp_path, env=env, timeout=300)
    return done.returncode, done.stdout, done.stderr


def check(tmp_path, inverter, rules=RULES, *extra, lef=None, **environment):
    gds, cell_lef = inverter
    lef = lef or [SITE, cell_lef]
    return command(tmp_path, "bricklint.cli", "check", "--rules", rules, "--gds", gds, "--lef", *lef, *extra,
                   **environment)


def first_line(text):
    return text.splitlines()[0] if text else ""


# rule files

@pytest.mark.parametrize("case, words", [
    ("rules_unknown_key.toml", "unknown key 'site.widht'"),
    ("rules_unknown_table.toml", "unknown table 'extra'"),
    ("rules_nokit.toml", "key 'process.kit': no kit nokit under PDK_ROOT"),
    ("rules_horizontal_pitch_zero.toml", "key 'tracks.horizontal_pitch': expected a length above 0 um, got 0"),
    ("rules_vertical_pitch_zero.toml", "key 'tracks.vertical_pitch': expected a length above 0 um, got 0"),
])
def test_bad_rule_file(tmp_path, inverter, case, words):
    code, out, err = check(tmp_path, inverter, CASES / case)
    assert code == 2
    assert first_line(err).startswith(f"bricklint: {CASES / case}: {words}")
    assert len(err.splitlines()) == 1
    assert out == ""


def test_kit_names_the_known_kits(tmp_path, inverter):
    (tmp_path / "kits" / "sky130B").mkdir(parents=True)
    (tmp_path / "kits" / "ihp-sg13g2").mkdir()
    code, _, err = check(tmp_path, inverter, PDK_ROOT=str(tmp_path / "kits"))
    assert code == 2
    assert first_line(err) == (f"bricklint: {RULES}: key 'process.kit': no kit sky130A under PDK_ROOT "
                               f"{tmp_path / 'kits'}, whose kits are ihp-sg13g2, sky130B")


def test_kit_without_pdk_root(tmp_path, inverter):
    code, out, err = check(tmp_path, inverter, PDK_ROOT=None)
    assert code == 2
    assert first_line(err) == f"bricklint: {RULES}: key 'process.kit': PDK_ROOT is not set, so kit sky130A cannot be found"
    assert out == ""


def test_zero_pitch_stops_before_any_check(tmp_path, inverter):
    # each check prints its time on standard error as it ends, so no such line may appear
    _, _, err = check(tmp_path, inverter, CASES / "rules_vertical_pitch_zero.toml")
    assert not any(line.startswith(tuple(f"bricklint: {name}:" for name in checks.NAMES)) for line in err.splitlines())


# output files

def test_json_into_a_folder(tmp_path, inverter):
    folder = tmp_path / "lint"
    folder.mkdir()
    code, out, err = check(tmp_path, inverter, RULES, "--json", folder)
    assert code == 2
    assert first_line(err) == f"bricklint: --json {folder}: is a folder"
    assert out == ""


def test_markers_into_a_missing_folder(tmp_path, inverter):
    path = tmp_path / "absent" / "lint.lyrdb"
    code, out, err = check(tmp_path, inverter, RULES, "--markers", path)
    assert code == 2
    assert first_line(err) == f"bricklint: --markers {path}: the folder {tmp_path / 'absent'} does not exist"
    assert out == ""


def test_json_and_markers_in_an_existing_folder_pass(tmp_path, inverter):
    code, _, _ = check(tmp_path, inverter, RULES, "--json", tmp_path / "lint.json", "--markers", tmp_path / "lint.lyrdb")
    assert code == 0
    assert (tmp_path / "lint.json").is_file() and (tmp_path / "lint.lyrdb").is_file()


# a check that cannot be imported

def test_check_that_fails_to_import(capsys, monkeypatch, inverter):
    monkeypatch.setattr(checks, "__path__", [*checks.__path__, str(CASES / "broken_check")])
    monkeypatch.setattr(checks, "NAMES", ("grid", "broken"))
    code = cli.main(["check", "--rules", str(RULES), "--gds", inverter[0], "--lef", str(SITE), inverter[1],
                     "--checks", "grid", "broken"])
    out = capsys.readouterr().out
    assert code == 2
    assert first_line(out).split() == ["cell", "grid", "broken"]
    assert ("brick7__inv_1 broken ERROR: broken cannot be imported: ModuleNotFoundError: "
            "No module named 'bricklint.checks.no_such_module'") in out


def test_crash_outside_the_checks_exits_2(capsys, monkeypatch, inverter):
    def crash(*args):
        raise KeyError("layers")

    monkeypatch.setattr(cli, "read_library", crash)
    code = cli.main(["check", "--rules", str(RULES), "--gds", inverter[0], "--lef", inverter[1]])
    assert code == 2
    assert first_line(capsys.readouterr().err).startswith("bricklint: crashed: KeyError: 'layers' (test_bad_input.py:")


# survey and benchmark

@pytest.mark.parametrize("case, words", [
    ("rules_garbled.toml", "not valid TOML"),
    ("rules_unknown_key.toml", "unknown key 'site.widht'"),
    ("rules_nokit.toml", "key 'process.kit': no kit nokit"),
])
def test_survey_with_a_bad_rule_file(tmp_path, capsys, inverter, case, words):
    code = survey.main(["--rules", str(CASES / case), "--gds", inverter[0], "--lef", str(SITE), inverter[1],
                        "--report", str(tmp_path / "report.txt")])
    assert code == 2
    assert first_line(capsys.readouterr().err).startswith(f"survey: {CASES / case}: {words}")


@pytest.mark.parametrize("case, words", [
    ("rules_garbled.toml", "not valid TOML"),
    ("rules_horizontal_pitch_zero.toml", "key 'tracks.horizontal_pitch'"),
])
def test_benchmark_with_a_bad_rule_file(tmp_path, inverter, case, words):
    gds, lef = inverter
    code, out, err = command(tmp_path, "bricklint.benchmark", "--rules", CASES / case, "--gds", gds, "--lef", SITE, lef)
    assert code == 2
    assert first_line(err).startswith(f"benchmark: {CASES / case}: {words}")
    assert out == ""


# the SITE definition

def test_site_of_another_size_fails(tmp_path, inverter):
    code, out, _ = check(tmp_path, inverter, RULES, "--checks", "grid", lef=[CASES / "brick7_site_wide.lef", inverter[1]])
    assert code == 1
    assert first_line(out).split() == ["cell", "grid"]
    assert (f"brick7__inv_1 grid FAIL: grid.site on boundary at (0.690, 1.190): SITE brick7_site at "
            f"{CASES / 'brick7_site_wide.lef'}:4 is 0.5 BY 2 um, the template's site is 0.46 BY 2.38 um") in out


def test_site_defined_in_no_lef_fails(tmp_path, inverter):
    code, out, _ = check(tmp_path, inverter, RULES, "--checks", "grid", lef=[inverter[1]])
    assert code == 1
    assert first_line(out).split() == ["cell", "grid"]
    assert ("brick7__inv_1 grid FAIL: grid.site on boundary at (0.690, 1.190): SITE brick7_site is defined "
            "in no LEF file given") in out


def test_committed_site_passes(tmp_path, inverter):
    code, out, _ = check(tmp_path, inverter, RULES)
    assert code == 0
    assert out.splitlines()[-1] == "1 cells, 5 checks: 5 PASS, 0 FAIL, 0 ERROR"


# help

def test_help_of_the_command(tmp_path):
    code, out, _ = command(tmp_path, "bricklint.cli", "--help")
    assert code == 0
    assert first_line(out) == "usage: bricklint [-h] {check} ..."
    assert "check: judge a library's GDS and LEF" in out


def test_no_command_is_a_usage_error(tmp_path):
    code, _, err = command(tmp_path, "bricklint.cli")
    assert code == 2
    assert first_line(err) == "usage: bricklint [-h] {check} ..."


def test_every_option_of_check_has_help(tmp_path):
    code, out, _ = command(tmp_path, "bricklint.cli", "check", "--help")
    assert code == 0
    section = out.split("options:\n", 1)[1].split("\n\n", 1)[0]
    entries = {}
    for line in section.splitlines():
        if line.startswith("  -"):
            option = line.split()[0].rstrip(",")
            entries[option] = line
        else:
            entries[option] += line

    # the invocation is followed by two spaces or more and then the help text
    options = ["-h", "--rules", "--gds", "--lef", "--cells", "--checks", "--json", "--markers"]
    assert sorted(entries) == sorted(options)
    for option, text in entries.items():
        assert len(text.strip().split("  ", 1)) == 2 and text.strip().split("  ", 1)[1].strip(), option
