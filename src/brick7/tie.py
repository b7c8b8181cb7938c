from . import drawing


def columns_of(rules, high):
    """The output reaches its rail through a transistor whose gate the other transistor holds."""
    plan = drawing.Plan(rules)
    if high:
        # a pfet from VPWR drives HI; an nfet gated by HI holds the pfet's gate (L) low
        plan.add(None, "c", "VGND", "HI", align=True)
        plan.add(None, "g", "HI", None, pad="n")
        plan.add(None, "g", None, "L", pad="p")
        plan.add(None, "c", "L", "VPWR")
    else:
        # an nfet to VGND drives LO; a pfet gated by LO holds the nfet's gate (H) high
        plan.add(None, "c", "LO", "VPWR", align=True)
        plan.add(None, "g", None, "LO", pad="p")
        plan.add(None, "g", "H", None, pad="n")
        plan.add(None, "c", "VGND", "H")
    return plan


def build(rules, high):
    name = "brick7__tiehi" if high else "brick7__tielo"
    pin = "HI" if high else "LO"
    plan = columns_of(rules, high)
    cell = drawing.placed(name, plan, {pin: "output"})
    drawing.draw(cell, plan, lambda column: 0.6, [], [], [])

    # each contact on the output's or the held node's side reaches into the band and over to its gate
    spans = plan.spans
    width, band = spans.licon, spans.pad_li["pad"]
    first, gate_one, gate_two, last = plan
    if high:
        cell.box("li1", first.x - width / 2, band[0], gate_one.x, band[1])
        cell.box("li1", gate_two.x, band[0], last.x + width / 2, band[1])
        cell.box("li1", last.x - width / 2, spans.n_contact[0], last.x + width / 2, band[1])
        cell.pin(pin, "li1", first.x - width / 2, band[0], first.x + width / 2, spans.p_contact[1])
    else:
        cell.box("li1", first.x - width / 2, band[0], gate_one.x, band[1])
        cell.box("li1", gate_two.x, band[0], last.x + width / 2, band[1])
        cell.box("li1", last.x - width / 2, band[0], last.x + width / 2, spans.p_contact[1])
        cell.pin(pin, "li1", first.x - width / 2, spans.n_contact[0], first.x + width / 2, band[1])
    return cell.finish()
