import drawing
from columns import N_CONTACT, P_CONTACT, PAD_LI, Column

WIDTH = drawing.LICON
BAND = PAD_LI["pad"]


def columns_of(high):
    """The output reaches its rail through a transistor whose gate the other transistor holds."""
    if high:
        # a pfet from VPWR drives HI; an nfet gated by HI holds the pfet's gate (L) low
        plan = [Column("c", "VGND", "HI", align=True), Column("g", "HI", None, pad="n"),
                Column("g", None, "L", pad="p"), Column("c", "L", "VPWR")]
    else:
        # an nfet to VGND drives LO; a pfet gated by LO holds the nfet's gate (H) high
        plan = [Column("c", "LO", "VPWR", align=True), Column("g", None, "LO", pad="p"),
                Column("g", "H", None, pad="n"), Column("c", "VGND", "H")]
    return plan


def build(high):
    name = "brick7__tiehi" if high else "brick7__tielo"
    pin = "HI" if high else "LO"
    plan = columns_of(high)
    cell = drawing.placed(name, plan, {pin: "output"})
    drawing.draw(cell, plan, lambda column: 0.6, [], [], [])

    # each contact on the output's or the held node's side reaches into the band and over to its gate
    first, gate_one, gate_two, last = plan
    if high:
        cell.box("li1", first.x - WIDTH / 2, BAND[0], gate_one.x, BAND[1])
        cell.box("li1", gate_two.x, BAND[0], last.x + WIDTH / 2, BAND[1])
        cell.box("li1", last.x - WIDTH / 2, N_CONTACT[0], last.x + WIDTH / 2, BAND[1])
        cell.pin(pin, "li1", first.x - WIDTH / 2, BAND[0], first.x + WIDTH / 2, P_CONTACT[1])
    else:
        cell.box("li1", first.x - WIDTH / 2, BAND[0], gate_one.x, BAND[1])
        cell.box("li1", gate_two.x, BAND[0], last.x + WIDTH / 2, BAND[1])
        cell.box("li1", last.x - WIDTH / 2, BAND[0], last.x + WIDTH / 2, drawing.P_LICON + 0.17 + 0.08)
        cell.pin(pin, "li1", first.x - WIDTH / 2, N_CONTACT[0], first.x + WIDTH / 2, BAND[1])
    return cell.finish()
