from pathlib import Path

import pytest

from brick7.generate import build
from bricklint import benchmark
from bricklint.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "brick7.toml"
SITE = ROOT / "lef" / "brick7_site.lef"


@pytest.fixture(scope="module")
def inverter(tmp_path_factory, rules):
    folder = tmp_path_factory.mktemp("bench")
    layout = build("brick7__inv_1", rules)
    return str(layout.write(folder / "brick7__inv_1.gds")), str(write_lef(layout, folder / "brick7__inv_1.lef"))


def test_two_libraries_in_one_run(capsys, tmp_path, inverter):
    gds, lef = inverter
    copy = tmp_path / "second.toml"
    copy.write_text(RULES.read_text())
    code = benchmark.main(["--rules", str(RULES), "--gds", gds, "--lef", str(SITE), lef,
                           "--rules", str(copy), "--gds", gds, "--lef", str(SITE), lef])
    out = capsys.readouterr().out
    assert code == 0
    for name in ("brick7", "second"):
        assert f"benchmark: {name}: cells 1\n" in out
        assert f"benchmark: {name}: klayout.db reads its GDS and LEF in " in out
    assert out.index("benchmark: brick7: cells") < out.index("benchmark: second: cells")


def test_a_library_without_its_lef_is_refused(capsys, inverter):
    gds, lef = inverter
    with pytest.raises(SystemExit) as done:
        benchmark.main(["--rules", str(RULES), "--gds", gds, "--lef", str(SITE), lef, "--rules", str(RULES), "--gds", gds])
    assert done.value.code == 2
    assert "give --rules, --gds and --lef once for each library" in capsys.readouterr().err


def test_floor_leaves_out_what_klayout_cannot_open(tmp_path, inverter):
    gds, lef = inverter
    technology = tmp_path / "site.tlef"
    technology.write_text(SITE.read_text())
    assert benchmark.floor([gds], [lef, technology]) > 0
