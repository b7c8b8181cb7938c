from brick7 import drawing

# two stages, each with an nfet of 0.42/0.15 and two hvt pfet fingers of 0.895/0.15
P_WIDTH = 0.895


def columns_of(rules):
    plan = drawing.Plan(rules)
    plan.add("rail0", "c", None, "VPWR")
    plan.add("out1", "g", None, "N", pad="p")
    plan.add("x", "c", "X", "X", align=True)
    plan.add("out0", "g", "N", "N", pad="both", li="mid")
    plan.add("rail1", "c", "VGND", "VPWR")
    plan.add("in0", "g", "A", "A", pad="both", align=True)
    # room between A's landing on the second free track and N's landings on the third
    plan.add("n", "c", "N", "N", space=plan.spans.room(plan.named["in0"].ln))
    plan.add("in1", "g", None, "A", pad="p")
    plan.add("rail2", "c", None, "VPWR")
    return plan


def build(rules):
    plan = columns_of(rules)
    named, spans = plan.named, plan.spans
    cell = drawing.placed("brick7__buf_1", plan, {"A": "input", "X": "output"})

    bridges = [(named["out1"], named["out0"]), (named["in0"], named["in1"])]
    routes = [(rules.get("tracks.horizontal_free")[2], [named["out0"].x, named["n"].x], None)]
    pins = [("A", named["in0"], *spans.pad_li["pad"]), ("X", named["x"], spans.n_contact[0], spans.p_contact[1])]
    drawing.draw(cell, plan, lambda column: P_WIDTH, bridges, routes, pins, stripped=("X",))
    return cell.finish()
