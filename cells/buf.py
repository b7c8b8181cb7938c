import math

import drawing
from bricklint.template import CellLayout
from columns import N_CONTACT, P_CONTACT, PAD_LI, Column, place

# two stages, each the inverter of brick7__inv_1: nfet 0.42/0.15, pfet two fingers of 0.6/0.15
P_WIDTH = 0.6
# room between A's landing at y 0.85 and N's landings at y 1.19
LANDING_ROOM = 0.165


def columns_of():
    named = {}

    def add(name, *args, **kwargs):
        named[name] = Column(*args, **kwargs)
        return named[name]

    plan = [
        add("rail0", "c", None, "VPWR"),
        add("out1", "g", None, "N", pad="p"),
        add("x", "c", "X", "X", align=True),
        add("out0", "g", "N", "N", pad="both", li="mid"),
        add("rail1", "c", "VGND", "VPWR"),
        add("in0", "g", "A", "A", pad="both", align=True),
        add("n", "c", "N", "N", space=LANDING_ROOM),
        add("in1", "g", None, "A", pad="p"),
        add("rail2", "c", None, "VPWR"),
    ]
    return plan, named


def build():
    plan, named = columns_of()
    cell = CellLayout("brick7__buf_1", 1, pins={"A": "input", "X": "output"})
    rules = cell.rules
    keepout = rules.keepout("diff")
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")

    def track(x):
        return round(offset + math.ceil((x - offset) / pitch - 1e-6) * pitch, 6)

    place(plan, keepout + 0.04 + 0.085, track)
    right = max(column.x + column.width(row) / 2 + (0.04 if column.kind == "c" else 0.25)
                for column in plan for row in ("n", "p") if column.has(row))
    cell = CellLayout("brick7__buf_1", math.ceil((right + keepout) / rules.site_width - 1e-6), pins=cell.pins)

    bridges = [(named["out1"], named["out0"]), (named["in0"], named["in1"])]
    routes = [(1.19, [named["out0"].x, named["n"].x], None)]
    pins = [("A", named["in0"], *PAD_LI["pad"]), ("X", named["x"], N_CONTACT[0], P_CONTACT[1])]
    drawing.draw(cell, plan, lambda column: P_WIDTH, bridges, routes, pins, stripped=("X",))
    return cell.finish()
