from brick7 import drawing

P_WIDTH = 0.6


def columns_of(rules):
    # HI is the pfet's drain on the left and LO the nfet's drain on the right, so each gate contact
    # can sit in the band under the output that holds it
    plan = drawing.Plan(rules)
    plan.add("left", "c", "VGND", "HI")
    plan.add("n_gate", "g", "HI", None)
    plan.add("p_gate", "g", None, "LO")
    plan.add("right", "c", "LO", "VPWR")
    return plan


def build(rules):
    plan = columns_of(rules)
    named, spans = plan.named, plan.spans
    device, licon = spans.device, spans.licon
    cell = drawing.placed("brick7__tie_1", plan, {"HI": "output", "LO": "output"})
    drawing.draw(cell, plan, lambda column: P_WIDTH, [], [], [])
    left, right, n_gate, p_gate = named["left"], named["right"], named["n_gate"], named["p_gate"]

    # gate contacts out at the side edges, their npc on the keep-out
    near = rules.keepout("npc") + device.npc_licon
    far = cell.width - near
    pad_bottom, pad_top = spans.pad_poly
    licon_bottom, licon_top = spans.gate_licon
    cell.box("poly", near - device.licon_poly_side, pad_bottom, n_gate.x + n_gate.ln / 2, pad_top)
    cell.box("poly", p_gate.x - p_gate.lp / 2, pad_bottom, far + device.licon_poly_side, pad_top)
    cell.box("licon", near, licon_bottom, near + licon, licon_top)
    cell.box("licon", far - licon, licon_bottom, far, licon_top)

    # each output runs on li1 from its drain to the other gate's contact, over the outer vertical track
    track, cut = rules.get("tracks.vertical_offset"), rules.get("access.cut") / 2
    band = spans.pad_li["pad"]
    cell.pin("HI", "li1", min(track - cut, left.x - licon / 2), band[0],
             max(near + licon, left.x + licon / 2, track + cut), spans.p_contact[1])
    cell.pin("LO", "li1", min(far - licon, right.x - licon / 2), spans.n_contact[0],
             max(far, right.x + licon / 2, cell.width - track + cut), band[1])
    return cell.finish()
