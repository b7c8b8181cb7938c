from brick7 import drawing

# main stacks at the minimum length, with two pull-up stacks of 0.895 in parallel; keepers at 0.43 rather
# than 0.42 so the pfet licon at y 1.78, shared with the 0.895 runs, keeps 0.06 of diffusion below it
MAIN_N_LENGTH = 0.15
MAIN_P_WIDTH, KEEPER_P_WIDTH, OUT_P_WIDTH = 0.895, 0.43, 0.895
PINS = {"A": "input", "B": "input", "Y": "output"}


def columns_of(rules):
    plan = drawing.Plan(rules)
    spans = plan.spans

    # landings on neighbouring tracks: more room than a gate and contact's pitch gives, and less
    # next to a contact that li1 spacing already keeps a licon pitch away
    landing_room = spans.room(MAIN_N_LENGTH)
    near_landing_room = round(spans.landings() - spans.pitch, 6)

    plan.add("q1", "c", "Q", "R")
    plan.add("keep_b", "g", "B", "B", pad="both", li="up", space=landing_room, align=True)
    plan.add("rail0", "c", "VGND", "VPWR")
    plan.add("keep_a", "g", "A", "A", pad="both")
    plan.add("q0", "c", "Q", "R", space=landing_room)
    plan.add("keep_y", "g", "Y", "Y", pad="both", li="mid")
    plan.add("z0", "c", "Z", "Z")

    # A next to Z in every stack: B, the later input in the SET filter, then flips Y on a shorter
    # overlap than it does next to Z, where its edge couples straight into Z
    plan.add("main_a", "g", "A", "A", ln=MAIN_N_LENGTH, pad="both")
    plan.add("main_b", "g", "B", "B", ln=MAIN_N_LENGTH, pad="both", li="up")
    plan.add("rail1", "c", "VGND", "VPWR")
    plan.add("pull_b", "g", None, "B")
    plan.add("pull_a", "g", None, "A", pad="p", li="up", align=True)
    plan.add("z1", "c", None, "Z", space=near_landing_room)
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


def build(rules):
    plan = columns_of(rules)
    named, spans = plan.named, plan.spans
    free = rules.get("tracks.horizontal_free")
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
    routes = [(free[0], [named["q1"].x, named["q0"].x], None),
              (free[4], [named["q1"].x, named["q0"].x], None),
              (free[1], [named["keep_a"].x, named["main_a"].x, named["pull_a"].x], None),
              (free[3], [named["keep_b"].x, named["main_b"].x], None),
              (free[2], [named["keep_y"].x, named["y0"].x], None),
              (free[4], [named["z0"].x, named["z1"].x], None)]
    pins = [("A", named["pull_a"], *spans.pad_li["up"]), ("B", named["keep_b"], *spans.pad_li["up"]),
            ("Y", named["y0"], spans.n_contact[0], spans.p_contact[1])]
    drawing.draw(cell, plan, p_width, bridges, routes, pins, stripped=("Y",))

    # the output's pad sits over rail2, where the band is free, so that Y's diffusion stays narrow.
    # li1 runs to it from the second stack's output
    pad, z1 = named["rail2"].x, named["z1"].x
    licon, (pad_bottom, pad_top), band = spans.licon, spans.pad_poly, spans.pad_li["pad"]
    cell.box("poly", pad - spans.pad / 2, pad_bottom, outputs[-1].x + outputs[-1].lp / 2, pad_top)
    cell.box("licon", pad - licon / 2, spans.gate_licon[0], pad + licon / 2, spans.gate_licon[1])
    cell.box("li1", pad - licon / 2, band[0], pad + licon / 2, band[1])
    cell.box("li1", z1 - licon / 2, band[0], z1 + licon / 2, spans.p_contact[0] + licon)
    cell.box("li1", z1 - licon / 2, band[0], pad + licon / 2, band[0] + licon)
    return cell.finish()
