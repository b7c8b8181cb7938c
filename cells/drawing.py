import math

from bricklint.template import CellLayout
from columns import N_CONTACT, P_CONTACT, PAD, PAD_LI, Column, place

N_BOTTOM, N_WIDTH = 0.235, 0.42
P_TOP = 2.145
ENDCAP = 0.13
PAD_BOTTOM, PAD_TOP = PAD_LI["pad"]
LICON_BOTTOM, LICON_TOP = 0.845, 1.015
LICON, LICON_PITCH = 0.17, 0.34
N_LICON_BOTTOM = 0.11           # keeps the n contacts' li1 0.17 below the pads' li1
P_LICON = 1.78                  # every p contact has a licon here, so runs of two widths share it
NPC_BAND = (0.745, 1.115)
MCON, LANDING_X, LANDING_Y, WIRE = 0.17, 0.29, 0.23, 0.14


class Plan(list):
    """Columns in order, with those given a name kept by it as well."""

    def __init__(self):
        super().__init__()
        self.named = {}

    def add(self, name, *args, **kwargs):
        column = Column(*args, **kwargs)
        self.append(column)
        if name:
            self.named[name] = column
        return column


def placed(name, plan, pins):
    """A CellLayout just wide enough for the plan, whose columns are placed on it, pins on vertical tracks."""
    cell = CellLayout(name, 1, pins=pins)
    rules = cell.rules
    keepout = rules.keepout("diff")
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")

    def track(x):
        return round(offset + math.ceil((x - offset) / pitch - 1e-6) * pitch, 6)

    place(plan, keepout + 0.04 + 0.085, track)
    right = max(column.x + column.width(row) / 2 + (0.04 if column.kind == "c" else 0.25)
                for column in plan for row in ("n", "p") if column.has(row))
    return CellLayout(name, math.ceil((right + keepout) / rules.site_width - 1e-6), pins=pins)


def p_bottom(width):
    return P_TOP - width


def p_licons(width):
    """Bottoms of the licons across a pfet diffusion of this width: two from 0.895 up, else one."""
    count = 2 if width >= 0.895 - 1e-9 else 1
    return [P_LICON - LICON_PITCH * row for row in reversed(range(count))]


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
    runs = [("n", columns, N_WIDTH) for columns in rows["n"] if columns]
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
    widths = {id(column): p_width(column) for column in plan if column.kind == "g" and column.p}
    runs = runs_of(plan, widths)
    contacts = contact_widths(runs)
    for row, columns, width in runs:
        parts = [f"c {column.x:.4f}" if column.kind == "c" else f"g {column.x:.4f} {column.width(row):.4f}"
                 for column in columns]
        if row == "n":
            cell.place("run", 0.0, N_BOTTOM, w=width, plan="; ".join(parts), licon_bottom=N_LICON_BOTTOM)
        else:
            cell.place("run", 0.0, p_bottom(width), w=width, plan="; ".join(parts),
                       licon_bottom=p_licons(width)[0] - p_bottom(width))

    # gate pads in the band between the diffusions, and the p gates' reach down to them
    for column in plan:
        if column.kind != "g":
            continue
        if column.p is not None:
            cell.box("poly", column.x - column.lp / 2, PAD_TOP - 0.005, column.x + column.lp / 2,
                     p_bottom(widths[id(column)]) - ENDCAP)
        if not column.pad:
            continue
        cell.box("poly", column.x - PAD / 2, PAD_BOTTOM, column.x + PAD / 2, PAD_TOP)
        cell.box("licon", column.x - LICON / 2, LICON_BOTTOM, column.x + LICON / 2, LICON_TOP)
        bottom, top = PAD_LI[column.li]
        cell.box("li1", column.x - LICON / 2, bottom, column.x + LICON / 2, top)
    keepout = cell.rules.keepout("npc")
    cell.box("npc", keepout, NPC_BAND[0], cell.width - keepout, NPC_BAND[1])

    for first, last in bridges:
        cell.box("poly", first.x - first.poly_half(), PAD_BOTTOM, last.x + last.poly_half(), PAD_TOP)

    # contacts: straps through the band, and straps to the rails
    for column in plan:
        if column.kind != "c":
            continue
        if column.strap:
            if column.n not in stripped:
                cell.box("li1", column.x - LICON / 2, N_CONTACT[0], column.x + LICON / 2, P_CONTACT[1])
            continue
        if column.n == "VGND":
            cell.box("li1", column.x - LICON / 2, 0.0, column.x + LICON / 2, N_CONTACT[1])
        if column.p == "VPWR":
            lowest = p_licons(contacts[id(column)])[0]
            cell.box("li1", column.x - LICON / 2, lowest - 0.08, column.x + LICON / 2, cell.height)

    for y, stops, end in routes:
        route(cell, y, stops, end)
    for name, column, bottom, top in pins:
        cell.pin(name, "li1", column.x - LICON / 2, bottom, column.x + LICON / 2, top)


def route(cell, y, stops, end=None):
    """A met1 wire on the track at y through mcons at each stop, to end if given."""
    xs = list(stops) + ([end] if end is not None else [])
    cell.box("met1", min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
    for x in stops:
        cell.box("mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        cell.box("met1", x - LANDING_X / 2, y - LANDING_Y / 2, x + LANDING_X / 2, y + LANDING_Y / 2)
