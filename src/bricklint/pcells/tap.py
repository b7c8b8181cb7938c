import klayout.db as db

from .devices import box_writer, devices


def draw_tap(rules, box, w, h, mcon):
    """Tap diffusion, a centred licon column and its li1, and mcons up to met1 if asked for."""
    device = devices(rules)
    licon, space, li_licon, grid = device.licon, device.licon_space, device.li_licon, device.grid
    box("tap", 0, 0, w, h)
    count = max(1, int((h - 2 * device.licon_tap + space) / (licon + space) + 1e-9))
    span = count * licon + (count - 1) * space
    bottom = round((h - span) / 2 / grid) * grid
    left = round((w - licon) / 2 / grid) * grid
    for row in range(count):
        y = bottom + row * (licon + space)
        box("licon", left, y, left + licon, y + licon)
    box("li1", left, bottom - li_licon, left + licon, bottom + span + li_licon)
    if not mcon:
        return
    cut, cut_space = device.mcon, device.mcon_space
    rows = max(1, int((span + 2 * li_licon + cut_space) / (cut + cut_space) + 1e-9))
    reach = rows * cut + (rows - 1) * cut_space
    first = bottom - li_licon + round((span + 2 * li_licon - reach) / 2 / grid) * grid
    for row in range(rows):
        y = first + row * (cut + cut_space)
        box("mcon", left, y, left + cut, y + cut)
    side = device.met1_mcon_side
    box("met1", left - side, first - device.met1_mcon, left + cut + side, first + reach + device.met1_mcon)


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
        draw_tap(self.rules, box_writer(self.layout, self.cell, self.rules), self.w, self.h, self.mcon)
