import copy
import importlib.util
from pathlib import Path

import pytest

from bricklint.rules import RuleError, validate

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tracks", ROOT / "block" / "tracks.py")
tracks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tracks)

BRICK7 = [
    "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34",
    "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34",
    "make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46",
    "make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68",
    "make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92",
    "make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40",
]


def written(rules, tmp_path):
    path = tmp_path / "make_tracks.tcl"
    tracks.write(rules, path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by block/tracks.py from ")
    return lines[1:]


def variant(rules, change):
    data = copy.deepcopy(rules.data)
    change(data)
    return validate(data, rules.path)


def test_brick7_tracks(rules, tmp_path):
    assert written(rules, tmp_path) == BRICK7


def test_met1_pitch_moves_met1_and_li1(rules, tmp_path):
    def change(data):
        data["tracks"]["horizontal_pitch"] = 0.36
        data["tracks"]["horizontal_free"] = [0.53, 0.89, 1.25, 1.61]
        data["tracks"]["horizontal_offset"] = 0.17
    lines = written(variant(rules, change), tmp_path)
    assert lines[0] == "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.36"
    assert lines[1] == "make_tracks met1 -x_offset 0.17 -x_pitch 0.36 -y_offset 0.17 -y_pitch 0.36"
    assert lines[2:] == BRICK7[2:]


def test_metal_of_its_own_keeps_its_tracks(rules, tmp_path):
    def change(data):
        data["tracks"]["met4"]["pitch"] = 0.615
    lines = written(variant(rules, change), tmp_path)
    assert lines[4] == "make_tracks met4 -x_offset 0.46 -x_pitch 0.615 -y_offset 0.46 -y_pitch 0.615"


def test_vertical_layer_without_a_table_takes_the_site_tracks(rules, tmp_path):
    def change(data):
        del data["tracks"]["met2"]
    lines = written(variant(rules, change), tmp_path)
    assert lines[:3] == [BRICK7[0], "make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34",
                         BRICK7[1]]
    assert lines[3:] == BRICK7[3:]


def test_metals_above_are_left_out_without_tables(rules, tmp_path):
    def change(data):
        for metal in ("met3", "met4", "met5"):
            del data["tracks"][metal]
    assert written(variant(rules, change), tmp_path) == BRICK7[:3]


def test_missing_key_fails(rules):
    data = copy.deepcopy(rules.data)
    del data["tracks"]["vertical_pitch"]
    with pytest.raises(RuleError, match="tracks.vertical_pitch"):
        validate(data, rules.path)


@pytest.mark.parametrize("case", ["rules_garbled.toml", "absent.toml"])
def test_unreadable_rule_file_exits_2(tmp_path, capsys, case):
    output = tmp_path / "make_tracks.tcl"
    assert tracks.main([str(ROOT / "tests" / "cases" / case), str(output)]) == 2
    assert capsys.readouterr().err.startswith("tracks: ")
    assert not output.exists()


def test_wrong_arguments_exit_2(capsys):
    assert tracks.main(["rules/brick7.toml"]) == 2
    assert "usage" in capsys.readouterr().err
