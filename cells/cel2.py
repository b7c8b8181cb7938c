import drawing
from columns import N_CONTACT, P_CONTACT, PAD_LI

# main stacks of A and B, small keepers, and an output with narrower pfets than brick7__inv_1;
# 0.43 rather than 0.42 so the pfet licon at y 1.78, shared with the 0.895 runs, keeps 0.06 of diffusion below it
MAIN_N_LENGTH = 0.2
MAIN_P_WIDTH, KEEPER_P_WIDTH, OUT_P_WIDTH = 0.895, 0.43, 0.43
# room between landings on neighbouring tracks, and between a gate and a wider pfet diffusion's end
LANDING_ROOM = 0.165
DIFFUSION_ROOM = 0.075


def columns_of():
    plan = drawing.Plan()
    plan.add("rail0", "c", "VGND", "VPWR")
    plan.add("keep_a", "g", "A", "A", pad="both", li="up", align=True)
    plan.add("q0", "c", "Q", "R", space=LANDING_ROOM)
    plan.add("keep_y", "g", "Y", "Y", pad="both", li="mid")
    plan.add("z", "c", "Z", "Z", space=LANDING_ROOM)
    plan.add("main_a", "g", "A", "A", ln=MAIN_N_LENGTH, pad="both")
    plan.add("main_b", "g", "B", "B", ln=MAIN_N_LENGTH, pad="both")
    plan.add("rail1", "c", "VGND", "VPWR")
    plan.add("keep_b", "g", "B", "B", pad="both", space=DIFFUSION_ROOM, align=True)
    plan.add("q1", "c", "Q", "R", space=LANDING_ROOM)
    plan.add(None, "break")
    plan.add("rail2", "c", "VGND", "VPWR")
    plan.add("out0", "g", "Z", "Z", pad="both", li="up")
    plan.add("y", "c", "Y", "Y", space=LANDING_ROOM, align=True)
    plan.add("out1", "g", None, "Z")
    plan.add("rail3", "c", None, "VPWR")
    return plan


def build():
    plan = columns_of()
    named = plan.named
    cell = drawing.placed("brick7__cel2_1", plan, {"A": "input", "B": "input", "Y": "output"})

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
