from brick7 import drawing

# two pfet fingers for each input and short nfets: a single 0.895 finger balances only against a 0.28
# stack, whose mismatch then reaches 30 % at ff
P_WIDTH = 0.565
LENGTH = 0.15
PINS = {"A": "input", "B": "input", "Y": "output"}


def columns_of(rules):
    plan = drawing.Plan(rules)

    # A's fingers either side of the VGND contact, B's either side of the n drain, each pair bridged
    # in the band; the stack runs from A at VGND to B at Y between them
    plan.add("y0", "c", None, "Y")
    plan.add("a0", "g", None, "A", pad="p")
    plan.add("rail", "c", "VGND", "VPWR")
    plan.add("a1", "g", "A", "A", ln=LENGTH, lp=LENGTH)
    plan.add("y1", "c", None, "Y", align=True)
    plan.add("b0", "g", "B", "B", ln=LENGTH, lp=LENGTH)
    plan.add("out", "c", "Y", "VPWR")
    plan.add("b1", "g", None, "B", pad="p")
    plan.add("y2", "c", None, "Y")
    return plan


def build(rules):
    plan = columns_of(rules)
    named, spans = plan.named, plan.spans
    device = spans.device
    cell = drawing.placed("brick7__nand2_1", plan, PINS)
    free = rules.get("tracks.horizontal_free")
    half = spans.licon / 2
    bridges = [(named["a0"], named["a1"]), (named["b0"], named["b1"])]
    routes = [(free[4], [named[key].x for key in ("y0", "y1", "y2")], None)]
    drawing.draw(cell, plan, lambda column: P_WIDTH, bridges, routes, [])
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")
    tracks = [round(offset + pitch * k, 6) for k in range(cell.sites)]
    a0, y1, b1, out = named["a0"], named["y1"], named["b1"], named["out"]
    strap = (y1.x - half, y1.x + half)
    band = spans.pad_li["pad"]

    # each input's pad reaches the nearest track that keeps li1 spacing from Y's strap
    def reach(x, side):
        usable = [track for track in tracks
                  if rules.keepout("li1") <= track - half and track + half <= cell.width - rules.keepout("li1")
                  and (track + half + device.li_space <= strap[0] + 1e-6 if side < 0
                       else track - half - device.li_space >= strap[1] - 1e-6)]
        track = min(usable, key=lambda track: abs(track - x))
        return min(x, track) - half, max(x, track) + half

    left, right = reach(a0.x, -1)
    cell.pin("A", "li1", left, band[0], right, band[1])
    left, right = reach(b1.x, 1)
    cell.pin("B", "li1", left, band[0], right, band[1])

    # Y: the middle p drain's strap through the band, then along the n contact row to the stack's drain
    bottom, top = spans.n_contact
    cell.pin("Y", "li1", strap[0], bottom, strap[1], spans.p_contact[1])
    for layer in ("li1", "li1_pin"):
        cell.box(layer, strap[0], bottom, out.x + half, top)
    return cell.finish()
