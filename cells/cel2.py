import drawing
from columns import N_CONTACT, P_CONTACT, PAD, PAD_LI
from drawing import LICON, LICON_BOTTOM, LICON_TOP, PAD_BOTTOM, PAD_TOP

# main stacks at the minimum length, with two pull-up stacks of 0.895 in parallel; keepers at 0.43 rather
# than 0.42 so the pfet licon at y 1.78, shared with the 0.895 runs, keeps 0.06 of diffusion below it
MAIN_N_LENGTH = 0.15
MAIN_P_WIDTH, KEEPER_P_WIDTH, OUT_P_WIDTH = 0.895, 0.43, 0.895
# landings on neighbouring tracks need 0.38 between centres: 0.165 more than a gate and contact's pitch,
# and 0.04 more where li1 spacing already keeps them 0.34 apart
LANDING_ROOM = 0.165
NEAR_LANDING_ROOM = 0.04
PINS = {"A": "input", "B": "input", "Y": "output"}


def columns_of():
    plan = drawing.Plan()
    plan.add("q1", "c", "Q", "R")
    plan.add("keep_b", "g", "B", "B", pad="both", li="up", space=LANDING_ROOM, align=True)
    plan.add("rail0", "c", "VGND", "VPWR")
    plan.add("keep_a", "g", "A", "A", pad="both")
    plan.add("q0", "c", "Q", "R", space=LANDING_ROOM)
    plan.add("keep_y", "g", "Y", "Y", pad="both", li="mid")
    plan.add("z0", "c", "Z", "Z")

    # A next to Z in every stack: B, the later input in the SET filter, then flips Y on a shorter
    # overlap than it does next to Z, where its edge couples straight into Z
    plan.add("main_a", "g", "A", "A", ln=MAIN_N_LENGTH, pad="both")
    plan.add("main_b", "g", "B", "B", ln=MAIN_N_LENGTH, pad="both", li="up")
    plan.add("rail1", "c", "VGND", "VPWR")
    plan.add("pull_b", "g", None, "B")
    plan.add("pull_a", "g", None, "A", pad="p", li="up", align=True)
    plan.add("z1", "c", None, "Z", space=NEAR_LANDING_ROOM)
    plan.add(None, "break")

    # output: an nfet under the first of two pfet fingers
    plan.add("rail2", "c", "VGND", "VPWR")
    plan.add("out0", "g", "Z", "Z")
    plan.add("y0", "c", "Y", "Y", align=True)
    plan.add("out1", "g", None, "Z")
    plan.add("rail3", "c", None, "VPWR")
    return plan


def settled(name, plan, givers):
    """The cell placed with the slack of each aligned column moved to the column that givers names for it,
    so that reaching a track widens no diffusion of Z or Y."""
    named = plan.named
    for aligned, giver in givers.items():
        named[aligned].align = False
        drawing.placed(name, plan, PINS)
        least = named[aligned].x
        named[aligned].align = True
        drawing.placed(name, plan, PINS)
        named[giver].space += named[aligned].x - least
    return drawing.placed(name, plan, PINS)


def build():
    plan = columns_of()
    named = plan.named
    cell = settled("brick7__cel2_1", plan, {"pull_a": "rail0", "y0": "rail2"})
    keepers = [named["keep_a"], named["keep_b"], named["keep_y"]]
    outputs = [column for column in plan if column.kind == "g" and column.p == "Z"]

    def p_width(column):
        if column in keepers:
            return KEEPER_P_WIDTH
        return OUT_P_WIDTH if column in outputs else MAIN_P_WIDTH

    bridges = [(named["main_b"], named["pull_b"])]
    # met1: the keeper's nodes on each side, A and B to their gates, the output back to the keeper,
    # and the two pull-up stacks' outputs together
    routes = [(0.51, [named["q1"].x, named["q0"].x], None),
              (1.87, [named["q1"].x, named["q0"].x], None),
              (0.85, [named["keep_a"].x, named["main_a"].x, named["pull_a"].x], None),
              (1.53, [named["keep_b"].x, named["main_b"].x], None),
              (1.19, [named["keep_y"].x, named["y0"].x], None),
              (1.87, [named["z0"].x, named["z1"].x], None)]
    pins = [("A", named["pull_a"], *PAD_LI["up"]), ("B", named["keep_b"], *PAD_LI["up"]),
            ("Y", named["y0"], N_CONTACT[0], P_CONTACT[1])]
    drawing.draw(cell, plan, p_width, bridges, routes, pins, stripped=("Y",))

    # the output's pad sits over rail2, where the band is free, so that Y's diffusion stays narrow.
    # li1 runs to it from the second stack's output
    pad, z1 = named["rail2"].x, named["z1"].x
    cell.box("poly", pad - PAD / 2, PAD_BOTTOM, outputs[-1].x + outputs[-1].lp / 2, PAD_TOP)
    cell.box("licon", pad - LICON / 2, LICON_BOTTOM, pad + LICON / 2, LICON_TOP)
    cell.box("li1", pad - LICON / 2, PAD_BOTTOM, pad + LICON / 2, PAD_TOP)
    cell.box("li1", z1 - LICON / 2, PAD_BOTTOM, z1 + LICON / 2, P_CONTACT[0] + LICON)
    cell.box("li1", z1 - LICON / 2, PAD_BOTTOM, pad + LICON / 2, PAD_BOTTOM + LICON)
    return cell.finish()
