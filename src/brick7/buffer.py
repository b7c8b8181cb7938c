import math

from . import drawing
from .template import CellLayout

P_WIDTH = 0.895


def columns_of(rules, first_fingers, pairs, first_length, second_length):
    """Both stages on one diffusion in each row, sharing a rail contact. The first stage's drain N lies at the
    left end (one finger) or between its two fingers, and the output's fingers follow in pairs around X.
    A's pads and N's pad lie in the band, so N's contacts are joined on met1 and not by a strap."""
    plan = drawing.Plan(rules)
    if first_fingers == 2:
        plan.add("rail", "c", "VGND", "VPWR")
        plan.add("in", "g", "A", "A", ln=first_length, pad="both")
        plan.add("n", "c", "N", "N")
        plan.add(None, "g", "A", "A", ln=first_length)
    elif first_fingers == 1:
        plan.add("n", "c", "N", "N")
        plan.add("in", "g", "A", "A", ln=first_length, pad="both")
    else:
        raise ValueError(f"a buffer's first stage has one or two fingers, not {first_fingers}")
    for pair in range(pairs):
        plan.add(None, "c", "VGND", "VPWR")
        plan.add(None, "g", "N", "N", ln=second_length)
        plan.add(f"x{pair}", "c", "X", "X")
        plan.add(None, "g", "N", "N", ln=second_length)
    plan.add("last", "c", "VGND", "VPWR")
    return plan


def place(plan):
    """Every column at the least pitch that licon.11 allows, from the left end of the diffusion."""
    spans = plan.spans
    device = spans.device
    x = spans.rules.keepout("diff") + device.licon_diff_end + spans.licon / 2
    previous = None
    for column in plan:
        half = spans.licon / 2 if column.kind == "c" else max(column.ln, column.lp) / 2
        if previous is not None:
            x += previous + device.licon_gate + half
        column.x = round(x, 4)
        previous = half
        lengths = (spans.licon,) if column.kind == "c" else (column.ln, column.lp)
        for length in lengths:
            if any(abs(edge / spans.grid - round(edge / spans.grid)) > 1e-6 for edge in (x - length / 2, x + length / 2)):
                raise ValueError(f"a gate {length:g} long at x = {x:g} has an edge off the grid")
    return plan


def nearest_track(rules, x, away_from, clearance):
    """The vertical track nearest x that lies at least clearance from away_from."""
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")
    tracks = [round(offset + pitch * k, 6) for k in range(int(x / pitch) - 2, int(x / pitch) + 3)]
    return min((track for track in tracks if track > 0 and abs(track - away_from) >= clearance),
               key=lambda track: abs(track - x))


def build(rules, name, first_fingers, pairs, first_length, second_length):
    plan = place(columns_of(rules, first_fingers, pairs, first_length, second_length))
    named, spans = plan.named, plan.spans
    device = spans.device
    licon, half = spans.licon, spans.licon / 2
    free = rules.get("tracks.horizontal_free")
    cut, wire = rules.get("access.cut"), rules.get("access.met1_width")
    landing_x, landing_y = rules.get("access.landing_length"), rules.get("access.landing_width")
    last = named["last"]
    edge = device.licon_diff_end + rules.keepout("diff")
    sites = math.ceil((last.x + half + edge) / rules.site_width - 1e-6)
    cell = CellLayout(rules, name, sites, pins={"A": "input", "X": "output"})

    # the columns move right, where the cell leaves room, to put the first X contact on a track
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")
    shift = round((offset - named["x0"].x) % pitch, 6)
    if shift <= cell.width - edge - half - last.x + 1e-6:
        for column in plan:
            column.x = round(column.x + shift, 4)

    # N's pad lies past the last X contact, where the band holds no other li1
    x_first, x_last = named["x0"], named[f"x{pairs - 1}"]
    track_x = nearest_track(rules, x_first.x, x_first.x, 0.0)
    pad_x = spans.snap(max(x_last.x, track_x) + half + device.li_space + half)
    gates = [column for column in plan if column.kind == "g" and column.net == "N"]
    gates_a = [column for column in plan if column.kind == "g" and column.net == "A"]
    bridges = [(gates[0], gates[-1])] + ([(gates_a[0], gates_a[-1])] if len(gates_a) > 1 else [])
    drawing.draw(cell, plan, lambda column: P_WIDTH, bridges, [], [], stripped=("N", "X"))
    band = spans.pad_poly
    cell.box("poly", gates[-1].x - spans.poly_half(gates[-1]), band[0], pad_x + spans.pad / 2, band[1])
    cell.box("licon", pad_x - half, spans.gate_licon[0], pad_x + half, spans.gate_licon[1])
    pad_li = spans.pad_li["pad"]
    cell.box("li1", pad_x - half, pad_li[0], pad_x + half, pad_li[1])

    # N: its two contacts joined on met1, and over to the pad above A's access point
    n = named["n"]
    n_low, n_high, across = free[0], free[3], free[2]
    pad_mcon = sum(spans.gate_licon) / 2
    for x, y in ((n.x, n_low), (n.x, n_high), (pad_x, pad_mcon)):
        cell.box("mcon", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        cell.box("met1", x - landing_x / 2, y - landing_y / 2, x + landing_x / 2, y + landing_y / 2)
    cell.box("met1", n.x - wire / 2, n_low, n.x + wire / 2, n_high)
    cell.box("met1", n.x - wire / 2, across - wire / 2, pad_x + wire / 2, across + wire / 2)
    # the pad's landing runs up into the wire, to leave no notch under it
    cell.box("met1", pad_x - landing_x / 2, pad_mcon, pad_x + landing_x / 2, across + wire / 2)

    # A's li1 reaches a vertical track clear of N's met1
    first = named["in"]
    clearance = wire / 2 + device.met1_space + landing_x / 2
    track_a = nearest_track(rules, first.x, n.x, clearance)
    cell.pin("A", "li1", min(first.x, track_a) - half, pad_li[0], max(first.x, track_a) + half, pad_li[1])

    # X: the contacts joined across the band, the first widened onto its track
    bottom, top = spans.n_contact[0], spans.p_contact[1]
    cell.pin("X", "li1", min(x_first.x, track_x) - half, bottom, max(x_first.x, track_x) + half, top)
    for pair in range(1, pairs):
        column = named[f"x{pair}"]
        for layer in ("li1", "li1_pin"):
            cell.box(layer, column.x - half, bottom, column.x + half, top)
            cell.box(layer, x_first.x, pad_li[0], column.x, pad_li[1])
    return cell.finish()
