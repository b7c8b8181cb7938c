from brick7.template import CellLayout


def build(rules):
    cell = CellLayout(rules, "brick7__tap_1", 1, cls="tap")
    left = rules.keepout("tap")
    width = round(cell.width - 2 * left, 6)

    # substrate tap under VGND, well tap under VPWR, each strapped to its rail on li1
    for kind, bottom, top, rail in (("p", "tap.p_bottom", "tap.p_top", 0.0),
                                    ("n", "tap.n_bottom", "tap.n_top", cell.height)):
        y0, y1 = rules.get(bottom), rules.get(top)
        cell.place("tap", left, y0, kind=kind, w=width, h=round(y1 - y0, 6))
        strap = (left + 0.01, left + width - 0.01)
        if rail == 0.0:
            cell.box("li1", strap[0], rail, strap[1], y1 - 0.04)
        else:
            cell.box("li1", strap[0], y0 + 0.04, strap[1], rail)
    return cell.finish()

