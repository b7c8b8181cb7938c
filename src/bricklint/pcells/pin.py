import klayout.db as db


def draw_pin(rules, layout, cell, name, layer, w, h):
    """Drawing and pin purpose shapes of w by h um at the origin, with the name at their centre."""
    unit = 1 / layout.dbu
    shape = db.Box(0, 0, round(w * unit), round(h * unit))
    for purpose in ("", "_pin"):
        cell.shapes(layout.layer(*rules.layer(layer + purpose))).insert(shape)
    label = db.Text(name, db.Trans(shape.center().x, shape.center().y))
    cell.shapes(layout.layer(*rules.layer(layer + "_label"))).insert(label)


class Pin(db.PCellDeclarationHelper):
    """A pin on li1 or met1: drawing, pin purpose and a label at the shape's centre."""

    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        self.param("name", self.TypeString, "Pin name", default="A")
        self.param("layer", self.TypeString, "li1 or met1", default="li1")
        self.param("w", self.TypeDouble, "Width (um)", default=0.17)
        self.param("h", self.TypeDouble, "Height (um)", default=0.17)

    def display_text_impl(self):
        return f"pin {self.name} on {self.layer}"

    def coerce_parameters_impl(self):
        if self.layer not in ("li1", "met1"):
            self.layer = "li1"

    def produce_impl(self):
        draw_pin(self.rules, self.layout, self.cell, self.name, self.layer, self.w, self.h)
