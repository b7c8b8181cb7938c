import re
import tomllib

import pytest

import cells
from brick7.generate import build
from bricklint import cli
from bricklint.lef import write_lef, write_site
from bricklint.rules import RuleError, validate
from test_rule_copy import RULES
from test_rules import MISSING, rejection, variant

# the LEF of brick7 with its layers renamed as another library might call them
RENAMED = {"li1": "LI", "met1": "M1", "nwell": "NW", "pwell": "PW"}


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads(RULES.read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, rules):
    folder = tmp_path_factory.mktemp("roles")
    gds, lef = [], [str(write_site(rules, folder / "site.lef"))]
    for name in cells.names():
        layout = build(name, rules)
        gds.append(str(layout.write(folder / f"{name}.gds")))
        lef.append(str(write_lef(layout, folder / f"{name}.lef")))
    return folder, gds, lef


def renamed_lef(folder, lef):
    paths = []
    for path in lef:
        text = open(path).read()
        for old, new in RENAMED.items():
            text = re.sub(rf"^(\s*LAYER) {old} ;", rf"\1 {new} ;", text, flags=re.MULTILINE)
        renamed = folder / f"renamed_{path.rsplit('/', 1)[-1]}"
        renamed.write_text(text)
        paths.append(str(renamed))
    return paths


def rule_copy(folder, name, edits):
    text = RULES.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


def check(capsys, rules, gds, lef):
    code = cli.main(["check", "--rules", str(rules), "--gds", *gds, "--lef", *lef])
    return code, capsys.readouterr().out


def test_lef_layer_names_come_from_the_rule_file(capsys, drawn):
    folder, gds, lef = drawn
    lef = renamed_lef(folder, lef)
    names = rule_copy(folder, "names.toml", [
        ('nwell = "nwell"\npwell = "pwell"\nlocal_interconnect = "li1"\nfirst_metal = "met1"',
         'nwell = "NW"\npwell = "PW"\nlocal_interconnect = "LI"\nfirst_metal = "M1"')])
    cells_count = len(gds)

    code, out = check(capsys, names, gds, lef)
    assert code == 0, out
    assert f"{cells_count} cells, 5 checks: {5 * cells_count} PASS, 0 FAIL, 0 ERROR" in out

    # the committed names do not fit the renamed LEF
    code, out = check(capsys, RULES, gds, lef)
    assert code == 1
    assert re.search(r"^brick7__inv_1 +PASS +PASS +FAIL +PASS +FAIL$", out, re.MULTILINE), out
    assert "(it has no shape on a routing metal)" in out
    assert "li1 shape of 0.0957 um2 from (0.145, 0.765) to (0.435, 1.095) lies under no OBS" in out


def test_rails_on_one_metal(capsys, drawn):
    folder, gds, lef = drawn
    one = rule_copy(folder, "one_rail.toml", [('layers = ["met1", "li1"]\n', 'layers = ["met1"]\n'),
                                              ("li1_width = 0.17\n", "")])

    # brick7 draws li1 rails too, which now meet across every seam as ordinary li1
    code, out = check(capsys, one, gds, lef)
    assert code == 1
    assert "abutment.side.li1" in out
    assert "abutment.rail.li1" not in out
    code, out = check(capsys, RULES, gds, lef)
    assert code == 0, out


@pytest.mark.parametrize("key, value, words", [
    ("lef.local_interconnect", MISSING, "missing key 'lef.local_interconnect'"),
    ("lef.first_metal", "", "key 'lef.first_metal'"),
    ("rails.layers", ["met1", "met1"], "a layer is named twice"),
    ("rails.layers", ["met1", "met2"], "no rail is known on met2"),
    ("rails.layers", ["met1"], "key 'rails.li1_width': li1 is not in key 'rails.layers'"),
    ("rails.met1_width", MISSING, "names met1, which has no key 'rails.met1_width'"),
    ("lef.upper_metals", ["met2", "met3", "met4", "met5", "met6"], "expected up to 4"),
    ("lef.upper_metals", ["met2", "met2"], "expected up to 4 distinct"),
])
def test_garbled_roles_are_rejected(committed, key, value, words):
    assert words in rejection(committed, key, value)


def test_fewer_upper_metals_pass(committed):
    validate(variant(committed, "lef.upper_metals", ["met2", "met3", "met4"]))
    with pytest.raises(RuleError):
        validate(variant(committed, "rails.layers", []))
