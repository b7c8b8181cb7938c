import math

from bricklint.template import CellLayout
from columns import N_CONTACT, P_CONTACT, PAD, PAD_LI, Column, place

# sizes chosen by char/sizing.py (reports/brick7__dly2_N_sizing.txt)
SIZES = {1: {"ltn": 0.3, "lbn": 2, "lbp": 0.9}, 2: {"ltn": 0.3, "lbn": 3, "lbp": 1.2}}

N_BOTTOM, N_WIDTH = 0.235, 0.42
P_WIDTH, OUT_WIDTH = 0.895, 0.6
P_TOP = 2.145
PAD_BOTTOM, PAD_TOP = PAD_LI["pad"]
LICON_BOTTOM, LICON_TOP = 0.845, 1.015
N_LICON_BOTTOM = 0.11           # keeps the n contacts' li1 0.17 below the pads' li1
OUT_LICON_BOTTOM = 0.235        # puts the output pfet's licon on one of the 0.895 pfet's
MCON, LANDING_X, LANDING_Y, WIRE = 0.17, 0.29, 0.23, 0.14
def columns_of(drive):
    size = SIZES[drive]
    ltn, lbn, lbp = size["ltn"], size["lbn"], size["lbp"]
    named = {}

    def add(name, *args, **kwargs):
        named[name] = Column(*args, **kwargs)
        return named[name]

    plan = [
        add("s0b", "c", "S0B", "S0B"),
        add("s0", "g", "S0", "S0", pad="both", align=True),
        add("rail0", "c", "VGND", "VPWR"),
        add("en0p", "g", None, "S0", pad="p"),
        add("en0n", "g", "S0B", None, ln=ltn, pad="n", li="mid"),
        add("a0", "g", "A", "A", ln=ltn, pad="both", align=True),
        add("n0", "c", "N", "N"),
        add("a1", "g", "A", "A", ln=ltn, pad="both"),
        add("en1n", "g", "S1B", None, ln=ltn, pad="n", li="mid"),
        add("en1p", "g", None, "S1", pad="p"),
        add("rail1", "c", "VGND", "VPWR"),
        add("s1", "g", "S1", "S1", pad="both", li="up", align=True),
        # room between the S1B landing and S1's access point at y = 1.53
        add("s1b", "c", "S1B", "S1B", space=0.05),
        Column("break"),
        add("rail2", "c", "VGND", "VPWR"),
        add("en2p", "g", None, "S1", pad="p"),
        add("en2n", "g", "S1B", None, ln=ltn, pad="n", li="mid"),
        add("a2", "g", "A", "A", ln=ltn, pad="both"),
        add("n1", "c", "N", "N"),
        add("base", "g", "A", "A", ln=lbn, lp=lbp, pad="both"),
        add("rail3", "c", "VGND", "VPWR"),
        # the first stage's wider pfet diffusion ends at rail3, and the output's p gate keeps 0.075 from it
        add("out0", "g", "N", "N", pad="both", space=0.075),
        add("y0", "c", "Y", "Y", align=True),
    ]
    if drive == 1:
        plan += [add("out1", "g", None, "N"), add("rail4", "c", None, "VPWR")]
    else:
        plan += [add("out1", "g", "N", "N"), add("rail4", "c", "VGND", "VPWR"),
                 add("out2", "g", None, "N"), add("y1", "c", None, "Y"),
                 add("out3", "g", None, "N"), add("rail5", "c", None, "VPWR")]
    return plan, named


def build(drive):
    name = f"brick7__dly2_{drive}"
    plan, named = columns_of(drive)
    cell = CellLayout(name, 1, pins={"A": "input", "S0": "input", "S1": "input", "Y": "output"})
    rules = cell.rules
    keepout = rules.keepout("diff")
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")

    def track(x):
        return round(offset + math.ceil((x - offset) / pitch - 1e-6) * pitch, 6)

    place(plan, keepout + 0.04 + 0.085, track)
    right = max(column.x + column.width(row) / 2 + (0.04 if column.kind == "c" else 0.25)
                for column in plan for row in ("n", "p") if column.has(row))
    sites = math.ceil((right + keepout) / rules.site_width - 1e-6)
    cell = CellLayout(name, sites, pins=cell.pins)
    draw(cell, plan, named, drive)
    return cell.finish()


def draw(cell, plan, named, drive):
    # diffusion runs: n, the first stage's p, and the output p, which is narrower
    rows = {"n": [[]], "p": [[]]}
    for column in plan:
        if column.kind == "break":
            rows["n"].append([])
            rows["p"].append([])
            continue
        for row in ("n", "p"):
            if column.has(row):
                rows[row][-1].append(column)
    output = plan.index(named["rail3"])
    first_stage = [column for column in rows["p"][-1] if plan.index(column) <= output]
    output_stage = [column for column in rows["p"][-1] if plan.index(column) >= output]
    runs = [("n", run, N_BOTTOM, N_WIDTH, N_LICON_BOTTOM) for run in rows["n"] if run]
    runs += [("p", run, P_TOP - P_WIDTH, P_WIDTH, -1.0) for run in rows["p"][:-1] if run]
    runs += [("p", first_stage, P_TOP - P_WIDTH, P_WIDTH, -1.0),
             ("p", output_stage, P_TOP - OUT_WIDTH, OUT_WIDTH, OUT_LICON_BOTTOM)]
    for row, run, bottom, width, licon in runs:
        parts = [f"c {column.x:.4f}" if column.kind == "c" else f"g {column.x:.4f} {column.width(row):.4f}"
                 for column in run]
        cell.place("run", 0.0, bottom, w=width, plan="; ".join(parts), licon_bottom=licon)

    # gate pads in the band between the diffusions
    for column in plan:
        if column.kind != "g":
            continue
        if column.p is not None:
            p_bottom = P_TOP - (OUT_WIDTH if plan.index(column) > output else P_WIDTH)
            cell.box("poly", column.x - column.lp / 2, PAD_TOP - 0.005, column.x + column.lp / 2, p_bottom - 0.13)
        if not column.pad:
            continue
        half = PAD / 2
        cell.box("poly", column.x - half, PAD_BOTTOM, column.x + half, PAD_TOP)
        cell.box("licon", column.x - 0.085, LICON_BOTTOM, column.x + 0.085, LICON_TOP)
        bottom, top = PAD_LI[column.li]
        cell.box("li1", column.x - 0.085, bottom, column.x + 0.085, top)
    cell.box("npc", cell.rules.keepout("npc"), 0.745, cell.width - cell.rules.keepout("npc"), 1.115)

    # poly bridges between gates of one net
    bridges = [("s0", "en0p"), ("a0", "a1"), ("en1p", "s1"), ("s1", "en2p"), ("a2", "base"), ("out0", "out1")]
    if drive == 2:
        bridges += [("out1", "out2"), ("out2", "out3")]
    for left, right in bridges:
        first, last = named[left], named[right]
        cell.box("poly", first.x - first.poly_half(), PAD_BOTTOM, last.x + last.poly_half(), PAD_TOP)

    # contacts: straps through the band, and rail straps
    for column in plan:
        if column.kind != "c":
            continue
        p_contact_top = P_CONTACT[1] if plan.index(column) <= output else P_TOP - OUT_WIDTH + OUT_LICON_BOTTOM + 0.17 + 0.08
        if column.strap:
            if column.n not in ("Y",):
                cell.box("li1", column.x - 0.085, N_CONTACT[0], column.x + 0.085, p_contact_top)
            continue
        if column.n == "VGND":
            cell.box("li1", column.x - 0.085, 0.0, column.x + 0.085, N_CONTACT[1])
        if column.p == "VPWR":
            p_contact_bottom = P_CONTACT[0] if plan.index(column) < output else P_TOP - OUT_WIDTH + OUT_LICON_BOTTOM - 0.08
            cell.box("li1", column.x - 0.085, p_contact_bottom, column.x + 0.085, cell.height)

    # met1: the code's complements, A across the S1 legs, the inner node to the output gate
    route(cell, 1.19, [named["s0b"].x, named["en0n"].x])
    route(cell, 1.19, [named["en1n"].x, named["s1b"].x, named["en2n"].x])
    route(cell, 0.85, [named["a1"].x, named["a2"].x])
    route(cell, 1.87, [named["n0"].x, named["n1"].x], end=named["rail3"].x)
    # down at rail3 and across to the output gate at the landing's height, so no notch is left
    jog = named["rail3"].x
    cell.box("met1", jog - WIRE / 2, 0.85 - LANDING_Y / 2, jog + WIRE / 2, 1.87 + WIRE / 2)
    route(cell, 0.85, [named["out0"].x])
    cell.box("met1", jog - WIRE / 2, 0.85 - LANDING_Y / 2, named["out0"].x, 0.85 + LANDING_Y / 2)
    if drive == 2:
        route(cell, 1.87, [named["y0"].x, named["y1"].x])

    # pins on li1, each over a vertical track
    s0, a0, s1, y0 = named["s0"], named["a0"], named["s1"], named["y0"]
    cell.pin("S0", "li1", s0.x - 0.085, PAD_BOTTOM, s0.x + 0.085, PAD_TOP)
    cell.pin("A", "li1", a0.x - 0.085, PAD_BOTTOM, a0.x + 0.085, PAD_TOP)
    cell.pin("S1", "li1", s1.x - 0.085, PAD_LI["up"][0], s1.x + 0.085, PAD_LI["up"][1])
    y_top = P_TOP - OUT_WIDTH + OUT_LICON_BOTTOM + 0.17 + 0.08
    cell.pin("Y", "li1", y0.x - 0.085, N_CONTACT[0], y0.x + 0.085, y_top)


def route(cell, y, stops, end=None):
    """A met1 wire on the track at y through mcons at each stop, to end if given."""
    xs = list(stops) + ([end] if end is not None else [])
    cell.box("met1", min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
    for x in stops:
        cell.box("mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        cell.box("met1", x - LANDING_X / 2, y - LANDING_Y / 2, x + LANDING_X / 2, y + LANDING_Y / 2)
