import math

import klayout.db as db

# sky130 device rules the stack is drawn to (um)
LICON = 0.17
LICON_SPACE = 0.17
LICON_DIFF_END = 0.04       # licon.5a
LICON_DIFF_SIDE = 0.06      # licon.5c, in the direction of the gate
LICON_GATE = 0.055          # licon.11
POLY_SPACE = 0.21           # poly.2
DIFF_PAST_GATE = 0.25       # poly.7
ENDCAP = 0.13               # poly.8
LI_OVER_LICON = 0.08        # li.5


def column_pitch(contacted):
    return LICON_GATE + LICON + LICON_GATE if contacted else POLY_SPACE


def end_length(contacted):
    return LICON_DIFF_END + LICON + LICON_GATE if contacted else DIFF_PAST_GATE


def stack_length(gates, length, contacts):
    """Diffusion length along x of a stack of gates of the given length."""
    if len(contacts) != gates + 1:
        raise ValueError("contacts needs one flag for each of the gates + 1 diffusion columns")
    total = gates * length
    for index, flag in enumerate(contacts):
        contacted = flag == "1"
        if index in (0, gates):
            total += end_length(contacted)
        else:
            total += column_pitch(contacted)
    return total


def licon_rows(width, grid=0.005):
    """Count and first offset of licons in a column across a diffusion of this width."""
    count = max(1, int((width - 2 * LICON_DIFF_SIDE + LICON_SPACE) / (LICON + LICON_SPACE) + 1e-9))
    span = count * LICON + (count - 1) * LICON_SPACE
    return count, math.floor((width - span) / 2 / grid + 1e-9) * grid


class Stack(db.PCellDeclarationHelper):
    """Gates in a row along x over one diffusion, with licon columns where a node leaves."""

    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Width (um)", default=0.42)
        self.param("l", self.TypeDouble, "Length (um)", default=0.15)
        self.param("gates", self.TypeInt, "Gates in series or as fingers", default=1)
        self.param("contacts", self.TypeString, "1 where a column has licons, one flag a column", default="11")
        self.param("li", self.TypeString, "1 where a contacted column gets its li1 strip; empty for every one", default="")
        self.param("endcap_bottom", self.TypeDouble, "Poly below the diffusion (um)", default=ENDCAP)
        self.param("endcap_top", self.TypeDouble, "Poly above the diffusion (um)", default=ENDCAP)

    def display_text_impl(self):
        return f"stack {self.kind} {self.gates}x w={self.w} l={self.l} {self.contacts}"

    def coerce_parameters_impl(self):
        if len(self.contacts) != self.gates + 1:
            self.contacts = "1" * (self.gates + 1)
        if self.li and len(self.li) != self.gates + 1:
            self.li = ""

    def produce_impl(self):
        layout = self.layout
        unit = 1 / layout.dbu

        def box(layer, left, bottom, right, top):
            index = layout.layer(*self.rules.layer(layer))
            self.cell.shapes(index).insert(db.Box(
                round(left * unit), round(bottom * unit), round(right * unit), round(top * unit)))

        length = stack_length(self.gates, self.l, self.contacts)
        box("diff", 0, 0, length, self.w)
        count, offset = licon_rows(self.w, self.rules.grid)

        x = 0.0
        for index, flag in enumerate(self.contacts):
            contacted = flag == "1"
            if index == 0:
                span = end_length(contacted)
                licon_left = LICON_DIFF_END
            elif index == self.gates:
                span = end_length(contacted)
                licon_left = x + LICON_GATE
            else:
                span = column_pitch(contacted)
                licon_left = x + LICON_GATE
            if contacted:
                strap = not self.li or self.li[index] == "1"
                for row in range(count):
                    bottom = offset + row * (LICON + LICON_SPACE)
                    box("licon", licon_left, bottom, licon_left + LICON, bottom + LICON)
                top = offset + count * LICON + (count - 1) * LICON_SPACE
                if strap:
                    box("li1", licon_left, offset - LI_OVER_LICON, licon_left + LICON, top + LI_OVER_LICON)
            x += span
            if index < self.gates:
                box("poly", x, -self.endcap_bottom, x + self.l, self.w + self.endcap_top)
                x += self.l
