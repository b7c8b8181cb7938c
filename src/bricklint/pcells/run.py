import klayout.db as db

from .stack import DIFF_PAST_GATE, ENDCAP, LI_OVER_LICON, LICON, LICON_DIFF_END, LICON_SPACE, licon_rows


def parse_plan(plan):
    """Columns of a plan such as "c 0.2; g 0.5 0.3": a contact, or a gate of the given length, at a centre in um."""
    columns = []
    for part in plan.split(";"):
        words = part.split()
        if not words:
            continue
        if words[0] == "c" and len(words) == 2:
            columns.append(("c", float(words[1]), LICON))
        elif words[0] == "g" and len(words) == 3:
            columns.append(("g", float(words[1]), float(words[2])))
        else:
            raise ValueError(f"run plan: cannot read '{part.strip()}'")
    if not columns:
        raise ValueError("run plan: no column")
    return columns


def extent(columns):
    """Left and right end of the diffusion under a plan."""
    def reach(kind, width):
        return width / 2 + (LICON_DIFF_END if kind == "c" else DIFF_PAST_GATE)
    first, last = columns[0], columns[-1]
    return first[1] - reach(first[0], first[2]), last[1] + reach(last[0], last[2])


class Run(db.PCellDeclarationHelper):
    """One diffusion with contacts and gates at the x centres of a plan, for cells whose columns are placed one by one."""

    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        self.param("w", self.TypeDouble, "Width (um)", default=0.42)
        self.param("plan", self.TypeString, "Columns: c X or g X L, separated by ;", default="c 0.125; g 0.45 0.15; c 0.775")
        self.param("licon_bottom", self.TypeDouble, "Lowest licon above the diffusion's bottom, or -1 to centre", default=-1.0)

    def display_text_impl(self):
        return f"run w={self.w} {self.plan}"

    def produce_impl(self):
        unit = 1 / self.layout.dbu

        def box(layer, left, bottom, right, top):
            index = self.layout.layer(*self.rules.layer(layer))
            self.cell.shapes(index).insert(db.Box(
                round(left * unit), round(bottom * unit), round(right * unit), round(top * unit)))

        columns = parse_plan(self.plan)
        left, right = extent(columns)
        box("diff", left, 0, right, self.w)
        count, offset = licon_rows(self.w, self.rules.grid)
        if self.licon_bottom >= 0:
            offset = self.licon_bottom
        top = offset + count * LICON + (count - 1) * LICON_SPACE
        for kind, centre, width in columns:
            if kind == "g":
                box("poly", centre - width / 2, -ENDCAP, centre + width / 2, self.w + ENDCAP)
                continue
            for row in range(count):
                bottom = offset + row * (LICON + LICON_SPACE)
                box("licon", centre - LICON / 2, bottom, centre + LICON / 2, bottom + LICON)
            box("li1", centre - LICON / 2, offset - LI_OVER_LICON, centre + LICON / 2, top + LI_OVER_LICON)
