from bricklint.pcells.devices import devices
from bricklint.pcells.stack import end_length, licon_rows
from brick7.template import CellLayout

WP = 0.895
WN = 0.42
LP = 0.15
# the hvt pfets are weak, so the nfet is lengthened a little for equal rise and fall at tt
LN = 0.165


def build(rules):
    cell = CellLayout(rules, "brick7__inv_1", 3, pins={"A": "input", "Y": "output"})
    device = devices(rules)
    licon, li_licon, endcap, npc = device.licon, device.li_licon, device.poly_endcap, device.npc_licon
    p_top = rules.get("diffusion.p_top")
    n_bottom = rules.get("diffusion.n_bottom")
    x0 = rules.keepout("diff")

    # pfet of two fingers sharing the drain, nfet under the first finger
    cell.place("stack", x0, p_top - WP, kind="p", w=WP, l=LP, gates=2, contacts="111")
    cell.place("stack", x0, n_bottom, kind="n", w=WN, l=LN, gates=1, contacts="11", li="01")
    n_top = n_bottom + WN
    p_bottom = p_top - WP
    gate = x0 + end_length(device, True)
    p_drain = gate + LP + device.licon_gate
    n_drain = gate + LN + device.licon_gate
    second = p_drain + licon + device.licon_gate
    p_source = second + LP + device.licon_gate
    count, offset = licon_rows(rules, WP)
    p_strap = p_bottom + offset - li_licon

    # gates joined to the contact at the left; the licon keeps licon.14 from the nfet
    # and licon.9 from psdm, which leaves no slack, and its npc reaches the side keep-out
    split = rules.get("profile.core.psdm")[0][0]
    licon_bottom, licon_top = n_top + device.licon_poly_diff, split - device.licon_poly_psdm
    left = rules.keepout("npc") + npc
    cell.box("poly", gate, n_top + endcap, gate + LN, 1.085)
    cell.box("poly", gate, 0.935, gate + LP, p_bottom - endcap)
    cell.box("poly", gate, 0.935, second + LP, 1.085)
    cell.box("poly", second, 0.935, second + LP, p_bottom - endcap)
    cell.box("poly", left - device.licon_poly_end, licon_bottom - device.licon_poly_side,
             left + licon + device.licon_poly_end, licon_top + device.licon_poly_side)
    cell.box("licon", left, licon_bottom, left + licon, licon_top)
    cell.box("npc", left - npc, licon_bottom - npc, left + licon + npc, licon_top + npc)
    cell.pin("A", "li1", 0.145, licon_bottom - li_licon, 0.435, licon_top + li_licon)

    # nfet source strapped with li1 past the licon's sides, so its top clears pin A
    source = n_bottom + (WN - licon) / 2
    cell.box("li1", 0.095, source, 0.425, source + licon)
    cell.box("li1", 0.175, 0.0, 0.345, source + licon)

    # pfet sources to VPWR from their licons' straps, clear of pin A; drains joined into Y
    cell.box("li1", x0 + device.licon_diff_end, p_strap, x0 + device.licon_diff_end + licon, cell.height)
    cell.box("li1", p_source, p_strap, p_source + licon, cell.height)
    cell.pin("Y", "li1", p_drain, n_bottom + 0.045, max(p_drain, n_drain) + licon, p_top - 0.135)
    return cell.finish()
