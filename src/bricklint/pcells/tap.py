import klayout.db as db

from .stack import LI_OVER_LICON, LICON, LICON_SPACE

TAP_OVER_LICON = 0.12       # licon.7, in one direction
MCON = 0.17
MCON_SPACE = 0.19
MET1_OVER_MCON = 0.06       # met1 enclosure of mcon in one direction


class Tap(db.PCellDeclarationHelper):
    """A well or substrate tap: tap diffusion, a licon column, li1 and mcons up to met1."""

    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        self.param("kind", self.TypeString, "n (well tap) or p (substrate tap)", default="p")
        self.param("w", self.TypeDouble, "Width along x (um)", default=0.19)
        self.param("h", self.TypeDouble, "Height along y (um)", default=0.41)
        self.param("mcon", self.TypeBoolean, "mcons from li1 to met1", default=False)

    def display_text_impl(self):
        return f"tap {self.kind} {self.w}x{self.h}"

    def produce_impl(self):
        layout = self.layout
        unit = 1 / layout.dbu

        def box(layer, left, bottom, right, top):
            index = layout.layer(*self.rules.layer(layer))
            self.cell.shapes(index).insert(db.Box(
                round(left * unit), round(bottom * unit), round(right * unit), round(top * unit)))

        box("tap", 0, 0, self.w, self.h)
        count = max(1, int((self.h - 2 * TAP_OVER_LICON + LICON_SPACE) / (LICON + LICON_SPACE) + 1e-9))
        span = count * LICON + (count - 1) * LICON_SPACE
        grid = self.rules.grid
        bottom = round((self.h - span) / 2 / grid) * grid
        left = round((self.w - LICON) / 2 / grid) * grid
        for row in range(count):
            y = bottom + row * (LICON + LICON_SPACE)
            box("licon", left, y, left + LICON, y + LICON)
        box("li1", left, bottom - LI_OVER_LICON, left + LICON, bottom + span + LI_OVER_LICON)
        if self.mcon:
            rows = max(1, int((span + 2 * LI_OVER_LICON + MCON_SPACE) / (MCON + MCON_SPACE) + 1e-9))
            reach = rows * MCON + (rows - 1) * MCON_SPACE
            first = bottom - LI_OVER_LICON + round((span + 2 * LI_OVER_LICON - reach) / 2 / grid) * grid
            for row in range(rows):
                y = first + row * (MCON + MCON_SPACE)
                box("mcon", left, y, left + MCON, y + MCON)
            box("met1", left - 0.03, first - MET1_OVER_MCON, left + MCON + 0.03, first + reach + MET1_OVER_MCON)
