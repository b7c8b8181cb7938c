import math

from .columns import Column, Spans
from .template import CellLayout


class Plan(list):
    """Columns in order, with those given a name kept by it as well, and the rows they are placed in."""

    def __init__(self, rules):
        super().__init__()
        self.spans = Spans(rules)
        self.named = {}

    def add(self, name, *args, **kwargs):
        column = Column(*args, **kwargs)
        self.append(column)
        if name:
            self.named[name] = column
        return column


def placed(name, plan, pins):
    """A CellLayout just wide enough for the plan, whose columns are placed on it, pins on vertical tracks."""
    spans = plan.spans
    rules = spans.rules
    keepout = rules.keepout("diff")
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")

    def track(x):
        return round(offset + math.ceil((x - offset) / pitch - 1e-6) * pitch, 6)

    spans.place(plan, keepout + spans.device.licon_diff_end + spans.licon / 2, track)
    right = max(column.x + spans.width(column, row) / 2 + spans.end(column)
                for column in plan for row in ("n", "p") if column.has(row))
    return CellLayout(rules, name, math.ceil((right + keepout) / rules.site_width - 1e-6), pins=pins)


def p_bottom(spans, width):
    return spans.p_top - width


def p_licons(spans, width):
    """Bottoms of the licons across a pfet diffusion of this width: down from the shared row, each kept
    inside the diffusion by its enclosure."""
    lowest = p_bottom(spans, width) + spans.device.licon_diff_side
    count = 1 + max(0, math.floor((spans.p_licon - spans.pitch - lowest) / spans.pitch + 1e-9) + 1)
    return [spans.p_licon - spans.pitch * row for row in reversed(range(count))]


def runs_of(plan, widths):
    """Diffusion runs as (row, columns, width). A p run also ends at a contact where the pfet width
    changes, and the next run starts on that contact, so the two share it."""
    rows = {"n": [[]], "p": [[]]}
    for column in plan:
        if column.kind == "break":
            rows["n"].append([])
            rows["p"].append([])
            continue
        for row in ("n", "p"):
            if column.has(row):
                rows[row][-1].append(column)
    runs = [("n", columns, plan.spans.n_width) for columns in rows["n"] if columns]
    for columns in rows["p"]:
        start, width = 0, None
        for index, column in enumerate(columns):
            if column.kind != "g":
                continue
            if width is not None and widths[id(column)] != width:
                runs.append(("p", columns[start:index], width))
                start = index - 1
            width = widths[id(column)]
        if columns:
            runs.append(("p", columns[start:], width))
    return runs


def contact_widths(runs):
    """The widest pfet run that each p contact belongs to."""
    found = {}
    for row, columns, width in runs:
        if row == "p":
            for column in columns:
                if column.kind == "c":
                    found[id(column)] = max(found.get(id(column), 0), width)
    return found


def draw(cell, plan, p_width, bridges, routes, pins, stripped=()):
    """Diffusions, gates, pads, bridges, contacts, met1 routes and li1 pins of a cell placed by columns.

    p_width(column) is the pfet width of a p gate column; bridges are pairs of gate columns of one net
    joined by poly across the band; routes are (y, stops, end) met1 tracks; pins are (name, column,
    bottom, top) li1 pins over a column. Straps of the nets in stripped are left to their pins.
    """
    spans = plan.spans
    licon = spans.licon
    pad_bottom, pad_top = spans.pad_poly
    widths = {id(column): p_width(column) for column in plan if column.kind == "g" and column.p}
    runs = runs_of(plan, widths)
    contacts = contact_widths(runs)
    for row, columns, width in runs:
        parts = [f"c {column.x:.4f}" if column.kind == "c" else f"g {column.x:.4f} {spans.width(column, row):.4f}"
                 for column in columns]
        if row == "n":
            cell.place("run", 0.0, spans.n_bottom, w=width, plan="; ".join(parts),
                       licon_bottom=round(spans.n_licon - spans.n_bottom, 6))
        else:
            bottom = p_bottom(spans, width)
            cell.place("run", 0.0, bottom, w=width, plan="; ".join(parts),
                       licon_bottom=p_licons(spans, width)[0] - bottom)

    # gate pads in the band between the diffusions, and the p gates' reach down to them
    for column in plan:
        if column.kind != "g":
            continue
        if column.p is not None:
            cell.box("poly", column.x - column.lp / 2, pad_top - spans.grid, column.x + column.lp / 2,
                     p_bottom(spans, widths[id(column)]) - spans.device.poly_endcap)
        if not column.pad:
            continue
        cell.box("poly", column.x - spans.pad / 2, pad_bottom, column.x + spans.pad / 2, pad_top)
        cell.box("licon", column.x - licon / 2, spans.gate_licon[0], column.x + licon / 2, spans.gate_licon[1])
        bottom, top = spans.pad_li[column.li]
        cell.box("li1", column.x - licon / 2, bottom, column.x + licon / 2, top)
    keepout = cell.rules.keepout("npc")
    cell.box("npc", keepout, spans.npc[0], cell.width - keepout, spans.npc[1])

    for first, last in bridges:
        cell.box("poly", first.x - spans.poly_half(first), pad_bottom, last.x + spans.poly_half(last), pad_top)

    # contacts: straps through the band, and straps to the rails
    for column in plan:
        if column.kind != "c":
            continue
        if column.strap:
            if column.n not in stripped:
                cell.box("li1", column.x - licon / 2, spans.n_contact[0], column.x + licon / 2, spans.p_contact[1])
            continue
        if column.n == "VGND":
            cell.box("li1", column.x - licon / 2, 0.0, column.x + licon / 2, spans.n_contact[1])
        if column.p == "VPWR":
            lowest = p_licons(spans, contacts[id(column)])[0]
            cell.box("li1", column.x - licon / 2, lowest - spans.device.li_licon, column.x + licon / 2, cell.height)

    for y, stops, end in routes:
        route(cell, y, stops, end)
    for name, column, bottom, top in pins:
        cell.pin(name, "li1", column.x - licon / 2, bottom, column.x + licon / 2, top)


def route(cell, y, stops, end=None):
    """A met1 wire on the track at y through an access point's mcon and landing at each stop, to end if given."""
    rules = cell.rules
    cut, wire = rules.get("access.cut"), rules.get("access.met1_width")
    landing_x, landing_y = rules.get("access.landing_length"), rules.get("access.landing_width")
    xs = list(stops) + ([end] if end is not None else [])
    cell.box("met1", min(xs) - wire / 2, y - wire / 2, max(xs) + wire / 2, y + wire / 2)
    for x in stops:
        cell.box("mcon", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        cell.box("met1", x - landing_x / 2, y - landing_y / 2, x + landing_x / 2, y + landing_y / 2)
