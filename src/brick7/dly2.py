from . import drawing

# limiter lengths (n, p) of each leg, from char/sizing.py on the extracted cell
SIZES = {
    1: {"base": (3.47, 0.97), "leg1": (0.38, 0.15), "leg2": (1.49, 0.4), "leg3": (2.71, 0.73)},
    2: {"base": (3.42, 0.91), "leg1": (0.43, 0.15), "leg2": (1.54, 0.39), "leg3": (2.79, 0.74)},
}
WIDTH = 0.895

# free met1 tracks, counted from the bottom: S0B and S0 run on the first and the fourth left of leg 1,
# S1B and S1 on the third and the fourth right of it, A on the second and N on the fifth; the base
# leg's limiters take H on the fourth and L on the first from the tie at the right end
TRACK = {"S0B": 0, "L": 0, "A": 1, "S1B": 2, "S0": 3, "S1": 3, "H": 3, "N": 4, "Y": 4}


def columns_of(rules, size, drive):
    lbn, lbp = size["base"]
    l1n, l1p = size["leg1"]
    l2n, l2p = size["leg2"]
    l3n, l3p = size["leg3"]
    plan = drawing.Plan(rules)
    room = plan.spans.room

    # S0 and its complement
    plan.add("s0b", "c", "S0B", "S0B")
    plan.add("s0", "g", "S0", "S0", pad="both", li="up", align=True)
    plan.add("rail0", "c", "VGND", "VPWR")

    # leg 3a, on while S0 is 0
    plan.add("a3a", "g", "A", "A", pad="both")
    plan.add("n3a", "g", "S0B", None, ln=l3n, pad="n", li="down")
    plan.add("p3a", "g", None, "S0", lp=l3p, pad="p", li="up")
    plan.add("node0", "c", "N", "N", space=room(l3p))

    # leg 1, on at code 0 only: two limiters in series on each side
    plan.add("p1s0", "g", None, "S0", lp=l1p)
    plan.add("n1s0", "g", "S0B", None, ln=l1n, pad="n", li="down")
    plan.add("p1s1", "g", None, "S1", lp=l1p, pad="p", li="up")
    plan.add("n1s1", "g", "S1B", None, ln=l1n, pad="n", li="mid")
    plan.add("a1", "g", "A", "A", pad="both")
    plan.add("rail1", "c", "VGND", "VPWR")

    # leg 2, on while S1 is 0
    plan.add("a2", "g", "A", "A")
    plan.add("n2", "g", "S1B", None, ln=l2n, pad="n", li="mid")
    plan.add("p2", "g", None, "S1", lp=l2p, pad="p", li="up")
    plan.add("node1", "c", "N", "N", space=room(l2p))

    # leg 3b, on while S1 is 0, and S1's complement
    plan.add("p3b", "g", None, "S1", lp=l3p)
    plan.add("n3b", "g", "S1B", None, ln=l3n, pad="n", li="mid")
    plan.add("a3b", "g", "A", "A", pad="both")
    plan.add("rail2", "c", "VGND", "VPWR")
    plan.add("s1", "g", "S1", "S1", pad="both", li="full", align=True)
    # room between the landings of S1 on 1.53 and S1B on 1.19
    plan.add("s1b", "c", "S1B", "S1B", space=0.05)
    plan.add(None, "break")

    # base leg, always on, its limiters held at the rails by the tie
    plan.add("rail3", "c", "VGND", "VPWR")
    plan.add("a4", "g", "A", "A", pad="both", li="up", align=True)
    plan.add("n4", "g", "H", None, ln=lbn, pad="n", li="up")
    plan.add("p4", "g", None, "L", lp=lbp, pad="p", li="down")
    plan.add("node2", "c", "N", "N")
    plan.add(None, "break")

    # restoring output
    plan.add("rail4", "c", "VGND", "VPWR")
    plan.add("out0", "g", "N", "N", pad="both")
    plan.add("y0", "c", "Y", "Y", align=True)
    if drive == 1:
        plan.add("out1", "g", None, "N")
        plan.add("rail5", "c", None, "VPWR")
    else:
        plan.add("out1", "g", "N", "N")
        plan.add("rail5", "c", "VGND", "VPWR")
        plan.add("out2", "g", None, "N")
        plan.add("y1", "c", None, "Y")
        plan.add("out3", "g", None, "N")
        plan.add("rail6", "c", None, "VPWR")
    plan.add(None, "break")

    # H and L: L reaches VGND through an nfet gated by F, which a diode-connected pfet holds within a threshold
    # of VPWR, and H reaches VPWR through a pfet gated by L
    plan.add("tie", "c", "L", "F")
    plan.add("tie_f", "g", "F", "F", pad="both", li="up")
    plan.add("rail7", "c", "VGND", "VPWR")
    plan.add("tie_l", "g", None, "L", pad="p", li="down")
    plan.add("tie_h", "c", None, "H")
    return plan


def build(rules, drive, size=None):
    plan = columns_of(rules, size or SIZES[drive], drive)
    cell = drawing.placed(f"brick7__dly2_{drive}", plan, {"A": "input", "S0": "input", "S1": "input", "Y": "output"})
    draw(cell, plan, plan.named, drive)
    return cell.finish()


def draw(cell, plan, named, drive):
    bridges = [("p3a", "p1s0"), ("a1", "a2"), ("p2", "p3b"), ("out0", "out1")]
    if drive == 2:
        bridges += [("out1", "out2"), ("out2", "out3")]

    stops = {
        "S0B": ["s0b", "n3a", "n1s0"], "S0": ["s0", "p3a"], "A": ["a3a", "a1", "a3b", "a4"],
        "S1B": ["n1s1", "n2", "n3b", "s1b"], "S1": ["p1s1", "p2", "s1"], "N": ["node0", "node1", "node2"],
        "H": ["n4", "tie_h"], "L": ["p4", "tie", "tie_l"],
    }
    if drive == 2:
        stops["Y"] = ["y0", "y1"]
    free = cell.rules.get("tracks.horizontal_free")
    routes = [(free[TRACK[net]], [named[name].x for name in names], None) for net, names in stops.items()]

    spans = plan.spans
    pad_li, licon = spans.pad_li, spans.licon
    pins = [("S0", named["s0"], *pad_li["up"]), ("S1", named["s1"], *pad_li["full"]),
            ("A", named["a4"], *pad_li["up"]), ("Y", named["y0"], spans.n_contact[0], spans.p_contact[1])]
    drawing.draw(cell, plan, lambda column: WIDTH, [(named[left], named[right]) for left, right in bridges],
                 routes, pins, stripped=("Y",))

    # the diode: F's contact and F's gate pad are joined on li1
    tie, tie_f = named["tie"], named["tie_f"]
    cell.box("li1", tie.x - licon / 2, spans.p_contact[0], tie_f.x + licon / 2, pad_li["up"][1])

    # N reaches the output gate on li1 through the band, across the output's rail contact
    cell.box("li1", named["node2"].x - licon / 2, pad_li["pad"][0], named["out0"].x + licon / 2, pad_li["pad"][1])
