import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path


class RuleError(Exception):
    pass


LENGTH = "length"
POSITIVE = "positive length"
NUMBER = "number"
TEXT = "text"
LAYER = "layer"
LENGTHS = "lengths"
TEXTS = "texts"
BANDS = "bands"
COUNT = "count"

KEEPOUT_LAYERS = ("diff", "tap", "poly", "licon", "npc", "li1", "mcon", "met1")
END_KEEPOUT_LAYERS = ("diff", "tap", "poly", "licon", "npc")
LAYER_NAMES = (
    "nwell", "nwell_pin", "nwell_label", "pwell_pin", "pwell_label", "diff", "tap",
    "poly", "licon", "npc", "nsdm", "psdm", "li1", "li1_pin", "li1_label", "mcon",
    "met1", "met1_pin", "met1_label", "boundary",
)

SCHEMA = {
    "process.kit": TEXT,
    "process.grid": NUMBER,
    "process.dbu": NUMBER,
    **{f"layers.{name}": LAYER for name in LAYER_NAMES},
    "lef.nwell": TEXT,
    "lef.pwell": TEXT,
    "lef.local_interconnect": TEXT,
    "lef.first_metal": TEXT,
    "site.name": TEXT,
    "site.width": POSITIVE,
    "site.height": POSITIVE,
    "site.symmetry": TEXT,
    "site.class": TEXT,
    "rails.layers": TEXTS,
    "rails.mcon_pitch": POSITIVE,
    "rails.mcon_offset": LENGTH,
    "tracks.horizontal_layer": TEXT,
    "tracks.horizontal_pitch": POSITIVE,
    "tracks.horizontal_offset": LENGTH,
    "tracks.horizontal_free": LENGTHS,
    "tracks.vertical_layers": TEXTS,
    "tracks.vertical_pitch": POSITIVE,
    "tracks.vertical_offset": LENGTH,
    "access.cut": POSITIVE,
    "access.landing_width": POSITIVE,
    "access.landing_length": POSITIVE,
    "access.min_points": COUNT,
    "nwell.bottom": LENGTH,
    "nwell.top_overhang": LENGTH,
    "nwell.side_overhang": LENGTH,
    "diffusion.n_bottom": LENGTH,
    "diffusion.n_top": LENGTH,
    "diffusion.p_bottom": LENGTH,
    "diffusion.p_top": LENGTH,
    **{f"keepout.side.{name}": LENGTH for name in KEEPOUT_LAYERS if name != "npc"},
    **{f"keepout.end.{name}": LENGTH for name in END_KEEPOUT_LAYERS if name != "npc"},
    "implants.end_overhang": LENGTH,
    "tap.cell": TEXT,
    "tap.max_distance": POSITIVE,
    "tap.n_bottom": LENGTH,
    "tap.n_top": LENGTH,
    "tap.p_bottom": LENGTH,
    "tap.p_top": LENGTH,
    "profile.core.nsdm": BANDS,
    "profile.core.psdm": BANDS,
    "profile.tap.nsdm": BANDS,
    "profile.tap.psdm": BANDS,
}


def _lookup(data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise RuleError(f"missing key '{key}'")
        node = node[part]
    return node


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _on_grid(value, grid):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


# a library whose npc runs as a band to its side edges merges it with every neighbour, so its
# rule file has no npc keep-out; one without high-threshold devices has no hvtp
OPTIONAL = {"keepout.side.npc": LENGTH, "keepout.end.npc": LENGTH, "layers.hvtp": LAYER}

# implant layers besides nsdm and psdm that an edge profile may name
PROFILE_EXTRA = ("hvtp",)
PROFILE_CLASSES = ("core", "tap")

# access reads the met1 wire width, and the tracks, wire and GDS layer of the metals above met1
# only for a pin drawn on them, so a rule file may leave out what its cells never need; lef.upper_metals
# gives the LEF names of these metals in this order
ACCESS_METALS = ("met2", "met3", "met4", "met5")
OPTIONAL.update({
    "access.met1_width": POSITIVE,
    "lef.upper_metals": TEXTS,
    **{f"layers.{metal}": LAYER for metal in ACCESS_METALS},
    **{f"tracks.{metal}.direction": TEXT for metal in ACCESS_METALS},
    **{f"tracks.{metal}.{name}": POSITIVE for metal in ACCESS_METALS for name in ("pitch", "width")},
    **{f"tracks.{metal}.{name}": LENGTH for metal in ACCESS_METALS for name in ("offset", "spacing")},
})

# rails run on li1, met1 or both, with a width for each rail layer
RAIL_LAYERS = ("li1", "met1")
OPTIONAL.update({f"rails.{layer}_width": POSITIVE for layer in RAIL_LAYERS})

# device rules that the PCells and the layout generators draw to; a rule file that is only checked
# needs none of them
DEVICE_RULES = (
    "licon", "licon_space", "licon_diff_end", "licon_diff_side", "licon_gate", "licon_tap",
    "licon_poly_side", "licon_poly_end", "licon_poly_diff", "licon_poly_psdm", "npc_licon",
    "poly_space", "diff_past_gate", "poly_endcap", "diff_space", "li_licon", "li_space",
    "mcon", "mcon_space", "met1_mcon", "met1_mcon_side", "met1_space",
)
OPTIONAL.update({f"devices.{name}": POSITIVE for name in DEVICE_RULES})

# tables whose own keys are judged below with messages that name the table
OPEN_TABLES = ("keepout.side", "keepout.end", "profile.core", "profile.tap")


def _check(key, kind, value, grid):
    def fail(what):
        raise RuleError(f"key '{key}': {what}, got {value!r}")

    if kind == TEXT:
        if not isinstance(value, str) or not value:
            fail("expected a non-empty string")
    elif kind == TEXTS:
        if not isinstance(value, list) or not value or not all(isinstance(v, str) for v in value):
            fail("expected a list of strings")
    elif kind == NUMBER:
        if not _is_number(value) or value <= 0:
            fail("expected a positive number")
    elif kind == COUNT:
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            fail("expected a whole number of at least 1")
    elif kind == LAYER:
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v < 65536 for v in value)):
            fail("expected [layer, datatype]")
    elif kind in (LENGTH, POSITIVE):
        if not _is_number(value) or value < 0:
            fail("expected a length in um")
        if kind == POSITIVE and value == 0:
            fail("expected a length above 0 um")
        if not _on_grid(value, grid):
            fail(f"off the manufacturing grid of {grid} um")
    elif kind == LENGTHS:
        if not isinstance(value, list) or not value:
            fail("expected a list of lengths")
        for item in value:
            if not _is_number(item) or not _on_grid(item, grid):
                fail(f"expected lengths on the manufacturing grid of {grid} um")
    elif kind == BANDS:
        if not isinstance(value, list) or not value:
            fail("expected a list of [bottom, top] bands")
        for band in value:
            if (not isinstance(band, list) or len(band) != 2 or not all(_is_number(v) for v in band)
                    or band[0] >= band[1]):
                fail("expected bands [bottom, top] with bottom below top")
            if not all(_on_grid(v, grid) for v in band):
                fail(f"band off the manufacturing grid of {grid} um")


def _unknown(data):
    """The first key or table of the file that no part of bricklint reads, as a message."""
    known = set(SCHEMA) | set(OPTIONAL)

    def walk(node, prefix):
        for name, value in node.items():
            key = f"{prefix}{name}"
            if key in known or key in OPEN_TABLES:
                continue
            if isinstance(value, dict) and any(item.startswith(key + ".") for item in known):
                found = walk(value, key + ".")
                if found:
                    return found
                continue
            return f"unknown {'table' if isinstance(value, dict) else 'key'} '{key}'"
        return None

    return walk(data, "")


def _check_rails(data):
    layers = _lookup(data, "rails.layers")
    if len(set(layers)) != len(layers):
        raise RuleError(f"key 'rails.layers': a layer is named twice, got {layers!r}")
    for layer in layers:
        if layer not in RAIL_LAYERS:
            raise RuleError(f"key 'rails.layers': no rail is known on {layer}, only on {', '.join(RAIL_LAYERS)}")
        if layer not in data.get("layers", {}):
            raise RuleError(f"key 'rails.layers': names {layer}, which has no key 'layers.{layer}'")
        if f"{layer}_width" not in data["rails"]:
            raise RuleError(f"key 'rails.layers': names {layer}, which has no key 'rails.{layer}_width'")
    for layer in RAIL_LAYERS:
        if f"{layer}_width" in data["rails"] and layer not in layers:
            raise RuleError(f"key 'rails.{layer}_width': {layer} is not in key 'rails.layers'")


def check_kit(rules):
    """The kit the rule file names must be a folder of $PDK_ROOT."""
    kit = rules.get("process.kit")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError(f"{rules.path}: key 'process.kit': PDK_ROOT is not set, so kit {kit} cannot be found")
    try:
        kits = sorted(entry.name for entry in Path(root).iterdir() if entry.is_dir())
    except OSError as error:
        raise RuleError(f"{rules.path}: key 'process.kit': PDK_ROOT {root} cannot be read ({error.strerror})") from None
    if kit not in kits:
        raise RuleError(f"{rules.path}: key 'process.kit': no kit {kit} under PDK_ROOT {root}, "
                        f"whose kits are {', '.join(kits) or 'none'}")


def _check_template(rules):
    height = rules.height
    if not _on_grid(rules.grid, rules.dbu):
        raise RuleError(f"key 'process.dbu': the grid of {rules.grid} um is not a whole number of {rules.dbu} um")
    if rules.get("diffusion.n_top") <= rules.get("diffusion.n_bottom"):
        raise RuleError("key 'diffusion.n_top': must lie above diffusion.n_bottom")
    if rules.get("diffusion.p_top") <= rules.get("diffusion.p_bottom"):
        raise RuleError("key 'diffusion.p_top': must lie above diffusion.p_bottom")
    if rules.get("diffusion.p_top") > height:
        raise RuleError("key 'diffusion.p_top': above the row height")
    nwell = rules.get("nwell.bottom")
    if not 0 < nwell < height:
        raise RuleError("key 'nwell.bottom': must lie inside the row")
    if rules.get("diffusion.n_top") > nwell:
        raise RuleError("key 'diffusion.n_top': nfet diffusion reaches above key 'nwell.bottom'")
    if rules.get("diffusion.p_bottom") < nwell:
        raise RuleError("key 'diffusion.p_bottom': pfet diffusion starts below key 'nwell.bottom'")
    for kind in ("n", "p"):
        if rules.get(f"tap.{kind}_top") <= rules.get(f"tap.{kind}_bottom"):
            raise RuleError(f"key 'tap.{kind}_top': must lie above tap.{kind}_bottom")

    # a free track keeps half a pitch clear of the widest rail
    pitch = rules.get("tracks.horizontal_pitch")
    clear = max(rules.get(f"rails.{layer}_width") for layer in rules.rail_layers) / 2 + pitch / 2
    for free in rules.get("tracks.horizontal_free"):
        steps = (free - rules.get("tracks.horizontal_offset")) / pitch
        if not math.isclose(steps, round(steps), abs_tol=1e-6):
            raise RuleError(f"key 'tracks.horizontal_free': {free} is not on the track pitch")
        if not clear - 1e-9 <= free <= height - clear + 1e-9:
            raise RuleError(f"key 'tracks.horizontal_free': {free} lies under a rail")
    for cls in PROFILE_CLASSES:
        for layer in rules.profile_layers(cls):
            reach = rules.get("implants.end_overhang")
            for bottom, top in rules.get(f"profile.{cls}.{layer}"):
                if bottom < -reach - 1e-9 or top > height + reach + 1e-9:
                    raise RuleError(f"key 'profile.{cls}.{layer}': band [{bottom}, {top}] leaves the row")


@dataclass
class Rules:
    data: dict
    path: str

    def get(self, key):
        return _lookup(self.data, key)

    @property
    def grid(self):
        return self.get("process.grid")

    @property
    def dbu(self):
        return self.get("process.dbu")

    @property
    def height(self):
        return self.get("site.height")

    @property
    def site_width(self):
        return self.get("site.width")

    def layer(self, name):
        return tuple(self.get(f"layers.{name}"))

    @property
    def rail_layers(self):
        return tuple(self.get("rails.layers"))

    def lef_layers(self):
        """LEF layer names by the rule file's own names: li1, met1 and the metals of lef.upper_metals."""
        names = {"li1": self.get("lef.local_interconnect"), "met1": self.get("lef.first_metal")}
        names.update(zip(ACCESS_METALS, self.data["lef"].get("upper_metals", [])))
        return names

    def profile_layers(self, cls):
        """Layers whose bands the edge profile of a cell class names: nsdm, psdm and any of PROFILE_EXTRA."""
        return ("nsdm", "psdm") + tuple(layer for layer in PROFILE_EXTRA if layer in self.get(f"profile.{cls}"))

    def keepout(self, name, where="side"):
        return self.get(f"keepout.{where}.{name}")

    def to_dbu(self, value):
        return int(round(value / self.dbu))


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RuleError(f"{path}: not a text file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not valid TOML ({error})") from None
    rules = validate(data, str(path))
    check_kit(rules)
    return rules


def validate(data, path="<rules>"):
    try:
        unknown = _unknown(data)
        if unknown:
            raise RuleError(unknown)
        grid = _lookup(data, "process.grid")
        if not _is_number(grid) or grid <= 0:
            raise RuleError(f"key 'process.grid': expected a positive number, got {grid!r}")
        for key, kind in SCHEMA.items():
            _check(key, kind, _lookup(data, key), grid)
        for key, kind in OPTIONAL.items():
            try:
                value = _lookup(data, key)
            except RuleError:
                continue
            _check(key, kind, value, grid)
        for cls in PROFILE_CLASSES:
            unknown = set(_lookup(data, f"profile.{cls}")) - {"nsdm", "psdm", *PROFILE_EXTRA}
            if unknown:
                raise RuleError(f"key 'profile.{cls}': no edge profile is known for {', '.join(sorted(unknown))}")
            for layer in PROFILE_EXTRA:
                if layer not in _lookup(data, f"profile.{cls}"):
                    continue
                _check(f"profile.{cls}.{layer}", BANDS, _lookup(data, f"profile.{cls}.{layer}"), grid)
                try:
                    _lookup(data, f"layers.{layer}")
                except RuleError:
                    raise RuleError(f"key 'profile.{cls}.{layer}': names {layer}, which has no key 'layers.{layer}'") from None
        _check_rails(data)
        upper = data["lef"].get("upper_metals", [])
        if len(upper) > len(ACCESS_METALS) or len(set(upper)) != len(upper):
            raise RuleError(f"key 'lef.upper_metals': expected up to {len(ACCESS_METALS)} distinct LEF layers "
                            f"for {', '.join(ACCESS_METALS)}, got {upper!r}")
        for where, known in (("side", KEEPOUT_LAYERS), ("end", END_KEEPOUT_LAYERS)):
            unknown = set(_lookup(data, f"keepout.{where}")) - set(known)
            if unknown:
                raise RuleError(f"key 'keepout.{where}': no keep-out is known for {', '.join(sorted(unknown))}")
        rules = Rules(data, path)
        _check_template(rules)
    except RuleError as error:
        raise RuleError(f"{path}: {error}") from None
    return rules
