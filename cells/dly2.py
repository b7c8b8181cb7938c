import math

from bricklint.template import CellLayout
import drawing
from columns import N_CONTACT, P_CONTACT, PAD_LI, Column, place
from drawing import LANDING_Y, WIRE

# sizes chosen by char/sizing.py (reports/brick7__dly2_N_sizing.txt)
SIZES = {1: {"ltn": 0.3, "lbn": 2, "lbp": 0.9}, 2: {"ltn": 0.3, "lbn": 3, "lbp": 1.2}}

P_WIDTH, OUT_WIDTH = 0.895, 0.6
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
    output = plan.index(named["rail3"])

    def p_width(column):
        return OUT_WIDTH if plan.index(column) > output else P_WIDTH

    bridges = [("s0", "en0p"), ("a0", "a1"), ("en1p", "s1"), ("s1", "en2p"), ("a2", "base"), ("out0", "out1")]
    if drive == 2:
        bridges += [("out1", "out2"), ("out2", "out3")]

    # met1: the code's complements, A across the S1 legs, the inner node to the output gate
    routes = [(1.19, [named["s0b"].x, named["en0n"].x], None),
              (1.19, [named["en1n"].x, named["s1b"].x, named["en2n"].x], None),
              (0.85, [named["a1"].x, named["a2"].x], None),
              (1.87, [named["n0"].x, named["n1"].x], named["rail3"].x),
              (0.85, [named["out0"].x], None)]
    if drive == 2:
        routes.append((1.87, [named["y0"].x, named["y1"].x], None))

    pins = [("S0", named["s0"], *PAD_LI["pad"]), ("A", named["a0"], *PAD_LI["pad"]),
            ("S1", named["s1"], *PAD_LI["up"]), ("Y", named["y0"], N_CONTACT[0], P_CONTACT[1])]
    drawing.draw(cell, plan, p_width, [(named[left], named[right]) for left, right in bridges], routes, pins,
                 stripped=("Y",))

    # down at rail3 and across to the output gate at the landing's height, so no notch is left
    jog = named["rail3"].x
    cell.box("met1", jog - WIRE / 2, 0.85 - LANDING_Y / 2, jog + WIRE / 2, 1.87 + WIRE / 2)
    cell.box("met1", jog - WIRE / 2, 0.85 - LANDING_Y / 2, named["out0"].x, 0.85 + LANDING_Y / 2)
