import re
from pathlib import Path

import klayout.db as db
import pytest

import cells
from brick7.generate import build
from bricklint import cli
from bricklint.lef import write_lef, write_site
from bricklint.rules import load

RULES = Path(__file__).resolve().parents[1] / "rules" / "brick7.toml"


def changed(tmp_path, key, value):
    """A copy of the rule file with one value changed, as the only edit of its text."""
    table, name = key.rsplit(".", 1)
    text = RULES.read_text()
    section = re.search(rf"^\[{re.escape(table)}\]\n(.*?)(?=^\[|\Z)", text, re.MULTILINE | re.DOTALL)
    line = re.search(rf"^{name} = [^\n#]*?(\s*#.*)?$", section.group(1), re.MULTILINE)
    start = section.start(1) + line.start()
    text = text[:start] + f"{name} = {value}" + (line.group(1) or "") + text[section.start(1) + line.end():]
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return load(path)


def library(tmp_path, rules):
    """GDS and LEF of every cell of the list, drawn to these rules."""
    gds, lef = [], [str(write_site(rules, tmp_path / "site.lef"))]
    for name in cells.names():
        layout = build(name, rules)
        gds.append(str(layout.write(tmp_path / f"{name}.gds")))
        lef.append(str(write_lef(layout, tmp_path / f"{name}.lef")))
    return gds, lef


def check(rules_path, gds, lef, capsys):
    code = cli.main(["check", "--rules", str(rules_path), "--gds", *gds, "--lef", *lef])
    return code, capsys.readouterr().out


def region(path, rules, layer):
    layout = db.Layout()
    layout.read(path)
    shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*rules.layer(layer))))
    # the region must not outlive the layout it iterates over
    return db.Region(list(shapes.each()))


def test_copy_changes_exactly_one_value(tmp_path):
    copy = changed(tmp_path, "nwell.side_overhang", 0.25)
    assert copy.get("nwell.side_overhang") == 0.25
    lines = zip(RULES.read_text().splitlines(), Path(copy.path).read_text().splitlines(), strict=True)
    assert [(line, other) for line, other in lines if line != other] == [("side_overhang = 0.19", "side_overhang = 0.25")]


# key, value in the copy, the check that the original rule file fails on it
CHANGES = [
    ("nwell.side_overhang", 0.25, "wells"),
    ("nwell.bottom", 1.05, "wells"),
    ("rails.met1_width", 0.44, "wells"),
    ("keepout.side.diff", 0.13, "abutment"),
]


@pytest.mark.parametrize("key, value, failing", CHANGES)
def test_layouts_follow_a_changed_rule_file(tmp_path, capsys, key, value, failing):
    copy = changed(tmp_path, key, value)
    gds, lef = library(tmp_path, copy)

    code, out = check(copy.path, gds, lef, capsys)
    assert code == 0, out
    assert f"{len(gds)} cells, 5 checks: {5 * len(gds)} PASS, 0 FAIL, 0 ERROR" in out

    code, out = check(RULES, gds, lef, capsys)
    assert code == 1
    assert re.search(rf"^brick7__\w+ {failing} FAIL", out, re.MULTILINE), out


def test_nwell_reaches_the_copy_overhang(tmp_path, rules):
    copy = changed(tmp_path, "nwell.side_overhang", 0.25)
    layout = build("brick7__inv_1", copy)
    path = str(layout.write(tmp_path / "inv.gds"))
    box = region(path, copy, "nwell").bbox()
    assert (box.left, box.right) == (-250, round(layout.width * 1000) + 250)


def test_nfet_diffusion_follows_its_bound(tmp_path, rules):
    # no check reads the diffusion bounds, so only the drawing is compared here
    copy = changed(tmp_path, "diffusion.n_bottom", 0.245)
    for name in cells.names():
        if name.startswith(("brick7__tap", "brick7__fill")):
            continue
        before = region(str(build(name, rules).write(tmp_path / "before.gds")), rules, "diff")
        after = region(str(build(name, copy).write(tmp_path / "after.gds")), copy, "diff")
        lowest = min(polygon.bbox().bottom for polygon in before.each())
        assert lowest == 235, name
        assert min(polygon.bbox().bottom for polygon in after.each()) == 245, name
