from brick7 import drawing

P_WIDTH = 0.895
# the nfets are lengthened as in inv_1 for equal rise and fall at tt. Columns are centred on the
# 0.005 grid, so inv_1's 0.165 would put the gate edges off it
N_LENGTH = 0.16


def columns_of(rules):
    plan = drawing.Plan(rules)
    plan.add("rail0", "c", "VGND", "VPWR")
    plan.add("in0", "g", "A", "A", ln=N_LENGTH)
    plan.add("y0", "c", "Y", "Y")
    plan.add("in1", "g", "A", "A", ln=N_LENGTH)
    plan.add("rail1", "c", "VGND", "VPWR")
    plan.add("in2", "g", None, "A")
    plan.add("y1", "c", None, "Y")
    plan.add("in3", "g", None, "A")
    plan.add("rail2", "c", None, "VPWR")
    return plan


def build(rules):
    plan = columns_of(rules)
    named, spans = plan.named, plan.spans
    device, licon = spans.device, spans.licon
    cell = drawing.placed("brick7__inv_2", plan, {"A": "input", "Y": "output"})
    drawing.draw(cell, plan, lambda column: P_WIDTH, [], [], [], stripped=("Y",))

    # one gate contact in the band under the first rail contact, as in inv_1, and poly along the band
    # to the last finger
    near = rules.keepout("npc") + device.npc_licon
    pad_bottom, pad_top = spans.pad_poly
    licon_bottom, licon_top = spans.gate_licon
    last = named["in3"]
    cell.box("poly", near - device.licon_poly_side, pad_bottom, last.x + last.lp / 2, pad_top)
    cell.box("licon", near, licon_bottom, near + licon, licon_top)
    track, cut = rules.get("tracks.vertical_offset"), rules.get("access.cut") / 2
    band = spans.pad_li["pad"]
    cell.pin("A", "li1", min(track - cut, near), band[0], max(near + licon, track + cut), band[1])

    # the two drains joined on li1 across the band, over the gates' poly and between the rail contacts
    first, second = named["y0"], named["y1"]
    cell.pin("Y", "li1", first.x - licon / 2, spans.n_contact[0], first.x + licon / 2, spans.p_contact[1])
    cell.pin("Y", "li1", first.x - licon / 2, band[0], second.x + licon / 2, band[1])
    cell.pin("Y", "li1", second.x - licon / 2, band[0], second.x + licon / 2, spans.p_contact[1])
    return cell.finish()
