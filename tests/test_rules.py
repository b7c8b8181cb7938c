import copy
import tomllib
from pathlib import Path

import pytest

from bricklint.rules import RuleError, check_kit, load, validate

DEFAULT_RULES = Path(__file__).resolve().parents[1] / "rules" / "brick7.toml"
CASES = Path(__file__).parent / "cases"
MISSING = object()


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads(DEFAULT_RULES.read_text())


def variant(data, key, value):
    changed = copy.deepcopy(data)
    *tables, last = key.split(".")
    node = changed
    for table in tables:
        node = node[table]
    if value is MISSING:
        del node[last]
    else:
        node[last] = value
    return changed


def rejection(data, key, value):
    with pytest.raises(RuleError) as error:
        validate(variant(data, key, value), "variant.toml")
    return str(error.value)


def test_committed_rules_load(rules):
    assert rules.grid == 0.005
    assert rules.site_width == 0.46
    assert rules.height == 2.38
    assert rules.layer("li1") == (67, 20)
    assert rules.get("tracks.horizontal_free") == [0.51, 0.85, 1.19, 1.53, 1.87]


@pytest.mark.parametrize("key", [
    "process.kit",
    "process.grid",
    "process.dbu",
    "layers.boundary",
    "site.width",
    "site.height",
    "rails.met1_width",
    "tracks.horizontal_free",
    "access.min_points",
    "nwell.bottom",
    "diffusion.n_top",
    "keepout.side.met1",
    "keepout.end.poly",
    "implants.end_overhang",
    "tap.cell",
    "profile.tap.psdm",
])
def test_missing_key(committed, key):
    message = rejection(committed, key, MISSING)
    assert f"'{key}'" in message
    assert "variant.toml" in message


@pytest.mark.parametrize("key, value", [
    ("process.kit", 130),
    ("process.grid", "0.005"),
    ("process.dbu", "0.001"),
    ("layers.li1", [67]),
    ("layers.met1", "68/20"),
    ("site.width", "0.46"),
    ("site.height", True),
    ("tracks.horizontal_free", 0.51),
    ("tracks.vertical_layers", "li1"),
    ("access.min_points", 1.0),
    ("tap.cell", ["brick7__tap_1"]),
    ("profile.core.nsdm", [-0.19, 1.125]),
    ("profile.tap.hvtp", [1.07, 2.38]),
    ("layers.hvtp", [78]),
])
def test_wrong_type(committed, key, value):
    assert f"'{key}'" in rejection(committed, key, value)


@pytest.mark.parametrize("key, off_grid, on_grid", [
    ("site.width", 0.4625, 0.465),
    ("rails.li1_width", 0.1725, 0.175),
    ("nwell.bottom", 1.0325, 1.035),
    ("keepout.end.poly", 0.1075, 0.11),
    ("tap.max_distance", 15.0025, 15.005),
    ("profile.core.nsdm", [[-0.19, 1.1275]], [[-0.19, 1.13]]),
    ("profile.core.hvtp", [[1.0725, 2.38]], [[1.075, 2.38]]),
])
def test_length_off_grid(committed, key, off_grid, on_grid):
    message = rejection(committed, key, off_grid)
    assert f"'{key}'" in message
    assert "0.005" in message
    validate(variant(committed, key, on_grid))


def test_free_track_off_grid(committed):
    message = rejection(committed, "tracks.horizontal_free", [0.51, 0.8525])
    assert "0.005" in message


# each case fails one grid step (or one unit) past the limit and passes exactly at it
@pytest.mark.parametrize("key, past, at", [
    ("keepout.side.met1", -0.005, 0.0),
    ("access.min_points", 0, 1),
    ("layers.li1", [67, 65536], [67, 65535]),
    ("layers.li1", [67, -1], [67, 0]),
    ("site.symmetry", "", "Y"),
    ("tracks.vertical_layers", [], ["li1"]),
    ("tracks.horizontal_free", [0.515], [0.51]),
    ("profile.core.nsdm", [[1.125, 1.125]], [[1.12, 1.125]]),
    ("profile.core.nsdm", [[-0.195, 1.125]], [[-0.19, 1.125]]),
    ("profile.core.psdm", [[1.125, 2.575]], [[1.125, 2.57]]),
    ("profile.tap.nsdm", [[-0.195, 0.19], [1.505, 2.165]], [[-0.19, 0.19], [1.505, 2.165]]),
    ("profile.tap.psdm", [[0.19, 1.505], [2.165, 2.575]], [[0.19, 1.505], [2.165, 2.57]]),
    ("profile.core.hvtp", [[1.07, 2.575]], [[1.07, 2.57]]),
    ("profile.tap.hvtp", [[-0.195, 2.38]], [[-0.19, 2.38]]),
    ("diffusion.n_top", 0.235, 0.24),
    ("diffusion.p_top", 1.25, 1.255),
    ("diffusion.p_top", 2.385, 2.38),
    ("nwell.bottom", 1.255, 1.25),
    ("nwell.bottom", 0.65, 0.655),
    ("tracks.horizontal_pitch", 0, 0.005),
    ("tracks.vertical_pitch", 0, 0.005),
    ("site.width", 0, 0.005),
    ("rails.mcon_pitch", 0, 0.005),
    ("access.cut", 0, 0.005),
    ("tracks.met3.pitch", 0, 0.005),
    ("tracks.met3.offset", -0.005, 0),
])
def test_limit(committed, key, past, at):
    assert f"'{key}'" in rejection(committed, key, past)
    validate(variant(committed, key, at))


def test_end_overhang_limit(committed):
    assert "'profile.core.nsdm'" in rejection(committed, "implants.end_overhang", 0.185)
    validate(variant(committed, "implants.end_overhang", 0.19))


@pytest.mark.parametrize("key, value", [
    ("process.grid", 0),
    ("process.dbu", -0.001),
    ("tracks.horizontal_free", []),
    ("tracks.horizontal_free", [-0.17]),
    ("tracks.horizontal_free", [2.55]),
    ("profile.core.psdm", []),
])
def test_out_of_range(committed, key, value):
    assert f"'{key}'" in rejection(committed, key, value)


@pytest.mark.parametrize("key, value", [
    pytest.param("tracks.horizontal_free", [0.17, 0.51], id="free-track-on-vgnd-rail"),
    pytest.param("tracks.horizontal_free", [1.87, 2.21], id="free-track-on-vpwr-rail"),
    pytest.param("tap.n_top", 1.63, id="tap-n-band-empty"),
    pytest.param("tap.p_top", 0.315, id="tap-p-band-empty"),
    pytest.param("diffusion.n_top", 1.035, id="n-diffusion-inside-nwell"),
    pytest.param("diffusion.p_bottom", 1.025, id="p-diffusion-below-nwell"),
    pytest.param("process.dbu", 0.002, id="grid-not-whole-dbu"),
])
def test_template_limit(committed, key, value):
    rejection(committed, key, value)


@pytest.mark.parametrize("key, value", [
    pytest.param("tracks.horizontal_free", [0.51], id="lowest-free-track"),
    pytest.param("tracks.horizontal_free", [1.87], id="highest-free-track"),
    pytest.param("diffusion.n_top", 1.03, id="n-diffusion-at-nwell"),
    pytest.param("diffusion.p_bottom", 1.03, id="p-diffusion-at-nwell"),
])
def test_template_limit_met(committed, key, value):
    data = copy.deepcopy(committed)
    section = data
    *parents, leaf = key.split(".")
    for part in parents:
        section = section[part]
    section[leaf] = value
    validate(data, "case.toml")


def test_garbled_file():
    path = CASES / "rules_garbled.toml"
    with pytest.raises(RuleError, match="not valid TOML") as error:
        load(path)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleError, match="cannot read") as error:
        load(path)
    assert str(path) in str(error.value)


def test_npc_keepout_is_optional(committed):
    data = copy.deepcopy(committed)
    del data["keepout"]["side"]["npc"]
    del data["keepout"]["end"]["npc"]
    validate(data, "case.toml")


def test_brick7_keeps_npc_clear_of_its_edges(committed):
    assert committed["keepout"]["side"]["npc"] == committed["keepout"]["end"]["npc"] == 0.135


def test_unknown_keepout_layer(committed):
    data = copy.deepcopy(committed)
    data["keepout"]["side"]["met2"] = 0.07
    assert "'keepout.side'" in rejection(data, "keepout.side.met2", 0.07)


def test_unknown_profile_layer(committed):
    message = rejection(committed, "profile.core.lvtn", [[0.0, 1.0]])
    assert "'profile.core'" in message and "lvtn" in message


def test_hvtp_profile_needs_its_layer(committed):
    assert "'layers.hvtp'" in rejection(committed, "layers.hvtp", MISSING)


def test_hvtp_is_optional_without_its_profile(committed):
    data = copy.deepcopy(committed)
    del data["layers"]["hvtp"]
    for cls in ("core", "tap"):
        del data["profile"][cls]["hvtp"]
    assert validate(data, "case.toml").profile_layers("core") == ("nsdm", "psdm")


# keys that no part of bricklint reads

@pytest.mark.parametrize("table, key, words", [
    ("site", "widht", "unknown key 'site.widht'"),
    ("tracks.met2", "pich", "unknown key 'tracks.met2.pich'"),
    ("", "extra", "unknown key 'extra'"),
])
def test_unknown_key(committed, table, key, words):
    data = copy.deepcopy(committed)
    node = data
    for part in filter(None, table.split(".")):
        node = node[part]
    node[key] = 1.0
    with pytest.raises(RuleError) as error:
        validate(data, "variant.toml")
    assert str(error.value) == f"variant.toml: {words}"


@pytest.mark.parametrize("table", ["extra", "tracks.met6", "layers.extra"])
def test_unknown_table(committed, table):
    data = copy.deepcopy(committed)
    node = data
    *parents, last = table.split(".")
    for part in parents:
        node = node[part]
    node[last] = {"note": "x"}
    with pytest.raises(RuleError) as error:
        validate(data, "variant.toml")
    assert str(error.value) == f"variant.toml: unknown table '{table}'"


def test_unknown_key_comes_before_the_missing_one(committed):
    # a misspelt key also leaves its right name missing; the misspelling is the one to name
    data = copy.deepcopy(committed)
    data["site"]["widht"] = data["site"].pop("width")
    with pytest.raises(RuleError, match="unknown key 'site.widht'"):
        validate(data, "variant.toml")


# the kit, a folder of PDK_ROOT

@pytest.fixture
def kits(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    (tmp_path / "asap7").mkdir()
    (tmp_path / "nokit").write_text("a file, not a kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def test_kit_under_pdk_root_passes(committed, kits):
    check_kit(validate(committed, "brick7.toml"))


@pytest.mark.parametrize("kit", ["nokit", "sky130", "sky130a"])
def test_kit_not_under_pdk_root(committed, kits, kit):
    with pytest.raises(RuleError) as error:
        check_kit(validate(variant(committed, "process.kit", kit), "variant.toml"))
    assert str(error.value) == (f"variant.toml: key 'process.kit': no kit {kit} under PDK_ROOT {kits}, "
                                "whose kits are asap7, sky130A")


@pytest.mark.parametrize("root", [None, ""])
def test_kit_without_pdk_root(committed, monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(RuleError, match="PDK_ROOT is not set, so kit sky130A cannot be found"):
        check_kit(validate(committed, "brick7.toml"))


def test_kit_with_missing_pdk_root(committed, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(RuleError, match="cannot be read"):
        check_kit(validate(committed, "brick7.toml"))


def test_load_checks_the_kit(kits, tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(DEFAULT_RULES.read_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    with pytest.raises(RuleError, match="no kit nokit"):
        load(path)


def test_rule_file_that_is_not_text(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_bytes(b"\xff\xfe[process]\n")
    with pytest.raises(RuleError, match="not a text file"):
        load(path)
