from pathlib import Path

import klayout.db as db

from bricklint import pcells
from bricklint.pcells import stack_length


class CellLayout:
    """One brick7 cell on the template: boundary, rails, wells and implants, plus what the generator adds."""

    def __init__(self, rules, name, sites, cls="core", pins=None):
        self.rules = rules
        self.name = name
        self.sites = sites
        self.cls = cls
        self.profile = "tap" if cls == "tap" else "core"
        self.pins = dict(pins or {})
        self.layout = db.Layout()
        self.layout.dbu = self.rules.dbu
        self.cell = self.layout.create_cell(name)
        pcells.register(self.layout, rules)
        self.width = round(sites * self.rules.site_width, 6)
        self.height = self.rules.height
        self._draw_frame()

    def to_dbu(self, value):
        return self.rules.to_dbu(value)

    def index(self, layer):
        return self.layout.layer(*self.rules.layer(layer))

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index(layer)).insert(db.Box(
            self.to_dbu(left), self.to_dbu(bottom), self.to_dbu(right), self.to_dbu(top)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(self.to_dbu(x), self.to_dbu(y))))

    def place(self, pcell, x, y, **params):
        if pcell == "stack":
            contacts = params.get("contacts", "")
            if set(contacts) - {"0", "1"}:
                raise ValueError(f"{self.name}: stack contacts '{contacts}' may hold only 0 and 1")
            stack_length(self.rules, params.get("gates", 1), params.get("l", 0.15), contacts)
        if pcell not in pcells.DECLARATIONS:
            raise ValueError(f"no PCell '{pcell}', only {', '.join(pcells.DECLARATIONS)}")
        variant = self.layout.create_cell(pcell, params)
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(self.to_dbu(x), self.to_dbu(y))))
        return variant

    def pin(self, name, layer, left, bottom, right, top):
        self.place("pin", left, bottom, name=name, layer=layer, w=round(right - left, 6), h=round(top - bottom, 6))

    def _draw_frame(self):
        rules = self.rules
        width, height = self.width, self.height
        self.box("boundary", 0, 0, width, height)

        half = rules.get("rails.met1_width") / 2
        li_half = rules.get("rails.li1_width") / 2
        cut = rules.get("access.cut")
        pitch = rules.get("rails.mcon_pitch")
        offset = rules.get("rails.mcon_offset")
        for name, y in (("VGND", 0.0), ("VPWR", height)):
            self.box("met1", 0, y - half, width, y + half)
            self.box("met1_pin", 0, y - half, width, y + half)
            self.label("met1_label", name, offset, y)
            self.box("li1", 0, y - li_half, width, y + li_half)
            x = offset
            while x < width:
                self.box("mcon", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
                x = round(x + pitch, 6)

        overhang = rules.get("nwell.side_overhang")
        top = height + rules.get("nwell.top_overhang")
        self.box("nwell", -overhang, rules.get("nwell.bottom"), width + overhang, top)
        self.box("nwell_pin", 0, rules.get("nwell.bottom"), width, height)
        self.label("nwell_label", "VPB", offset, height)
        self.box("pwell_pin", 0, 0, width, rules.get("nwell.bottom"))
        self.label("pwell_label", "VNB", offset, 0.0)

        for implant in rules.profile_layers(self.profile):
            for bottom, band_top in rules.get(f"profile.{self.profile}.{implant}"):
                self.box(implant, 0, bottom, width, band_top)

    def finish(self):
        self.cell.flatten(True)
        for layer in self.layout.layer_indexes():
            region = db.Region(self.cell.shapes(layer))
            if region.is_empty():
                continue
            texts = [shape.text for shape in self.cell.shapes(layer).each() if shape.is_text()]
            self.cell.shapes(layer).clear()
            self.cell.shapes(layer).insert(region.merged())
            for text in texts:
                self.cell.shapes(layer).insert(text)
        return self

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path
