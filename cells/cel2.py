import math

import drawing
from bricklint.template import CellLayout
from columns import N_CONTACT, P_CONTACT, PAD_LI, Column, place

# main stacks of A and B, small keepers, and an output with narrower pfets than brick7__inv_1;
# 0.43 rather than 0.42 so the pfet licon at y 1.78, shared with the 0.895 runs, keeps 0.06 of diffusion below it
MAIN_N_LENGTH = 0.25
MAIN_P_WIDTH, KEEPER_P_WIDTH, OUT_P_WIDTH = 0.895, 0.43, 0.43
# room between landings on neighbouring tracks, and between a gate and a wider pfet diffusion's end
LANDING_ROOM = 0.165
DIFFUSION_ROOM = 0.075


def columns_of():
    named = {}

    def add(name, *args, **kwargs):
        named[name] = Column(*args, **kwargs)
        return named[name]

    plan = [
        add("rail0", "c", "VGND", "VPWR"),
        add("keep_a", "g", "A", "A", pad="both", li="up", align=True),
        add("q0", "c", "Q", "R", space=LANDING_ROOM),
        add("keep_y", "g", "Y", "Y", pad="both", li="mid"),
        add("z", "c", "Z", "Z", space=LANDING_ROOM),
        add("main_a", "g", "A", "A", ln=MAIN_N_LENGTH, pad="both"),
        add("main_b", "g", "B", "B", ln=MAIN_N_LENGTH, pad="both"),
        add("rail1", "c", "VGND", "VPWR"),
        add("keep_b", "g", "B", "B", pad="both", space=DIFFUSION_ROOM, align=True),
        add("q1", "c", "Q", "R", space=LANDING_ROOM),
        Column("break"),
        add("rail2", "c", "VGND", "VPWR"),
        add("out0", "g", "Z", "Z", pad="both", li="up"),
        add("y", "c", "Y", "Y", space=LANDING_ROOM, align=True),
        add("out1", "g", None, "Z"),
        add("rail3", "c", None, "VPWR"),
    ]
    return plan, named


def build():
    plan, named = columns_of()
    cell = CellLayout("brick7__cel2_1", 1, pins={"A": "input", "B": "input", "Y": "output"})
    rules = cell.rules
    keepout = rules.keepout("diff")
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")

    def track(x):
        return round(offset + math.ceil((x - offset) / pitch - 1e-6) * pitch, 6)

    place(plan, keepout + 0.04 + 0.085, track)
    right = max(column.x + column.width(row) / 2 + (0.04 if column.kind == "c" else 0.25)
                for column in plan for row in ("n", "p") if column.has(row))
    sites = math.ceil((right + keepout) / rules.site_width - 1e-6)
    cell = CellLayout("brick7__cel2_1", sites, pins=cell.pins)

    def p_width(column):
        return MAIN_P_WIDTH if column in (named["main_a"], named["main_b"]) else (
            OUT_P_WIDTH if column in (named["out0"], named["out1"]) else KEEPER_P_WIDTH)

    bridges = [(named["main_b"], named["keep_b"]), (named["out0"], named["out1"])]
    # met1: A to both its gates, the keeper's nodes on each side, the output back to the keeper,
    # and the inner node to the output inverter
    routes = [(0.85, [named["keep_a"].x, named["main_a"].x], None),
              (0.51, [named["q0"].x, named["q1"].x], None),
              (1.87, [named["q0"].x, named["q1"].x], None),
              (1.19, [named["keep_y"].x, named["y"].x], None),
              (1.53, [named["z"].x, named["out0"].x], None)]
    pins = [("A", named["keep_a"], *PAD_LI["up"]), ("B", named["keep_b"], *PAD_LI["pad"]),
            ("Y", named["y"], N_CONTACT[0], P_CONTACT[1])]
    drawing.draw(cell, plan, p_width, bridges, routes, pins, stripped=("Y",))
    return cell.finish()
