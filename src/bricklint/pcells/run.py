import klayout.db as db

from .devices import box_writer, devices
from .stack import licon_rows


def parse_plan(plan, licon):
    """Columns of a plan such as "c 0.2; g 0.5 0.3": a contact, or a gate of the given length, at a centre in um."""
    columns = []
    for part in plan.split(";"):
        words = part.split()
        if not words:
            continue
        if words[0] == "c" and len(words) == 2:
            columns.append(("c", float(words[1]), licon))
        elif words[0] == "g" and len(words) == 3:
            columns.append(("g", float(words[1]), float(words[2])))
        else:
            raise ValueError(f"run plan: cannot read '{part.strip()}'")
    if not columns:
        raise ValueError("run plan: no column")
    return columns


def extent(rules, columns):
    """Left and right end of the diffusion under a plan."""
    device = devices(rules)

    def reach(kind, width):
        return width / 2 + (device.licon_diff_end if kind == "c" else device.diff_past_gate)

    first, last = columns[0], columns[-1]
    return first[1] - reach(first[0], first[2]), last[1] + reach(last[0], last[2])


def draw_run(rules, box, w, plan, licon_bottom):
    """One diffusion with its gates and contact columns, through box(layer, left, bottom, right, top)."""
    device = devices(rules)
    licon, space, li_licon = device.licon, device.licon_space, device.li_licon
    columns = parse_plan(plan, licon)
    left, right = extent(rules, columns)
    box("diff", left, 0, right, w)
    count, offset = licon_rows(rules, w)
    if licon_bottom >= 0:
        offset = licon_bottom
    top = offset + count * licon + (count - 1) * space
    for kind, centre, width in columns:
        if kind == "g":
            box("poly", centre - width / 2, -device.poly_endcap, centre + width / 2, w + device.poly_endcap)
            continue
        for row in range(count):
            bottom = offset + row * (licon + space)
            box("licon", centre - licon / 2, bottom, centre + licon / 2, bottom + licon)
        box("li1", centre - licon / 2, offset - li_licon, centre + licon / 2, top + li_licon)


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
        draw_run(self.rules, box_writer(self.layout, self.cell, self.rules), self.w, self.plan, self.licon_bottom)
