import drawing
from columns import N_CONTACT, P_CONTACT, PAD_LI
from drawing import LANDING_Y, WIRE

# sizes of the standard-pfet release, swept by char/sizing.py on the schematic and then moved by hand
# to balance the extracted cell (doc/library.rst). The pfets are now hvt and the sizes were kept: the
# hvt sweep in reports/brick7__dly2_N_sizing.txt is not followed, because the cell is to be redrawn.
SIZES = {1: {"ltn": 0.3, "lbn": 2, "lbp": 0.9}, 2: {"ltn": 0.3, "lbn": 3, "lbp": 1.2}}

P_WIDTH, OUT_WIDTH = 0.895, 0.6


def columns_of(drive):
    size = SIZES[drive]
    ltn, lbn, lbp = size["ltn"], size["lbn"], size["lbp"]
    plan = drawing.Plan()
    plan.add("s0b", "c", "S0B", "S0B")
    plan.add("s0", "g", "S0", "S0", pad="both", align=True)
    plan.add("rail0", "c", "VGND", "VPWR")
    plan.add("en0p", "g", None, "S0", pad="p")
    plan.add("en0n", "g", "S0B", None, ln=ltn, pad="n", li="mid")
    plan.add("a0", "g", "A", "A", ln=ltn, pad="both", align=True)
    plan.add("n0", "c", "N", "N")
    plan.add("a1", "g", "A", "A", ln=ltn, pad="both")
    plan.add("en1n", "g", "S1B", None, ln=ltn, pad="n", li="mid")
    plan.add("en1p", "g", None, "S1", pad="p")
    plan.add("rail1", "c", "VGND", "VPWR")
    plan.add("s1", "g", "S1", "S1", pad="both", li="up", align=True)
    # room between the S1B landing and S1's access point at y = 1.53
    plan.add("s1b", "c", "S1B", "S1B", space=0.05)
    plan.add(None, "break")
    plan.add("rail2", "c", "VGND", "VPWR")
    plan.add("en2p", "g", None, "S1", pad="p")
    plan.add("en2n", "g", "S1B", None, ln=ltn, pad="n", li="mid")
    plan.add("a2", "g", "A", "A", ln=ltn, pad="both")
    plan.add("n1", "c", "N", "N")
    plan.add("base", "g", "A", "A", ln=lbn, lp=lbp, pad="both")
    plan.add("rail3", "c", "VGND", "VPWR")
    # the first stage's wider pfet diffusion ends at rail3, and the output's p gate keeps 0.075 from it
    plan.add("out0", "g", "N", "N", pad="both", space=0.075)
    plan.add("y0", "c", "Y", "Y", align=True)
    if drive == 1:
        plan.add("out1", "g", None, "N")
        plan.add("rail4", "c", None, "VPWR")
    else:
        plan.add("out1", "g", "N", "N")
        plan.add("rail4", "c", "VGND", "VPWR")
        plan.add("out2", "g", None, "N")
        plan.add("y1", "c", None, "Y")
        plan.add("out3", "g", None, "N")
        plan.add("rail5", "c", None, "VPWR")
    return plan


def build(drive):
    plan = columns_of(drive)
    cell = drawing.placed(f"brick7__dly2_{drive}", plan, {"A": "input", "S0": "input", "S1": "input", "Y": "output"})
    draw(cell, plan, plan.named, drive)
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
