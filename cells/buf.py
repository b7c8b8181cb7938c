import drawing
from columns import N_CONTACT, P_CONTACT, PAD_LI

# two stages, each with an nfet of 0.42/0.15 and two hvt pfet fingers of 0.895/0.15
P_WIDTH = 0.895
# room between A's landing at y 0.85 and N's landings at y 1.19
LANDING_ROOM = 0.165


def columns_of():
    plan = drawing.Plan()
    plan.add("rail0", "c", None, "VPWR")
    plan.add("out1", "g", None, "N", pad="p")
    plan.add("x", "c", "X", "X", align=True)
    plan.add("out0", "g", "N", "N", pad="both", li="mid")
    plan.add("rail1", "c", "VGND", "VPWR")
    plan.add("in0", "g", "A", "A", pad="both", align=True)
    plan.add("n", "c", "N", "N", space=LANDING_ROOM)
    plan.add("in1", "g", None, "A", pad="p")
    plan.add("rail2", "c", None, "VPWR")
    return plan


def build():
    plan = columns_of()
    named = plan.named
    cell = drawing.placed("brick7__buf_1", plan, {"A": "input", "X": "output"})

    bridges = [(named["out1"], named["out0"]), (named["in0"], named["in1"])]
    routes = [(1.19, [named["out0"].x, named["n"].x], None)]
    pins = [("A", named["in0"], *PAD_LI["pad"]), ("X", named["x"], N_CONTACT[0], P_CONTACT[1])]
    drawing.draw(cell, plan, lambda column: P_WIDTH, bridges, routes, pins, stripped=("X",))
    return cell.finish()
