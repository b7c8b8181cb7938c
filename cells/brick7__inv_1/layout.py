import sys

from bricklint.pcells.stack import LI_OVER_LICON, LICON, LICON_GATE, end_length, licon_rows
from bricklint.template import CellLayout

WP = 0.895
WN = 0.42
LP = 0.15
# the hvt pfets are weak, so the nfet is lengthened a little for equal rise and fall at tt
LN = 0.165


def build():
    cell = CellLayout("brick7__inv_1", 3, pins={"A": "input", "Y": "output"})
    rules = cell.rules
    p_top = rules.get("diffusion.p_top")
    n_bottom = rules.get("diffusion.n_bottom")
    x0 = rules.keepout("diff")

    # pfet of two fingers sharing the drain, nfet under the first finger
    cell.place("stack", x0, p_top - WP, kind="p", w=WP, l=LP, gates=2, contacts="111")
    cell.place("stack", x0, n_bottom, kind="n", w=WN, l=LN, gates=1, contacts="11", li="01")
    n_top = n_bottom + WN
    p_bottom = p_top - WP
    gate = x0 + end_length(True)
    p_drain = gate + LP + LICON_GATE
    n_drain = gate + LN + LICON_GATE
    second = p_drain + LICON + LICON_GATE
    p_source = second + LP + LICON_GATE
    count, offset = licon_rows(WP, rules.grid)
    p_strap = p_bottom + offset - LI_OVER_LICON

    # gates joined to the contact at the left; the licon keeps 0.19 from the
    # nfet (licon.14) and 0.11 from psdm (licon.9), which leaves no slack
    split = rules.get("profile.core.psdm")[0][0]
    licon_bottom, licon_top = n_top + 0.19, split - 0.11
    cell.box("poly", gate, n_top + 0.13, gate + LN, 1.085)
    cell.box("poly", gate, 0.935, gate + LP, p_bottom - 0.13)
    cell.box("poly", gate, 0.935, second + LP, 1.085)
    cell.box("poly", second, 0.935, second + LP, p_bottom - 0.13)
    cell.box("poly", 0.155, licon_bottom - 0.05, 0.485, licon_top + 0.05)
    cell.box("licon", 0.235, licon_bottom, 0.405, licon_top)
    cell.box("npc", 0.135, licon_bottom - 0.1, 0.505, licon_top + 0.1)
    cell.pin("A", "li1", 0.145, licon_bottom - 0.08, 0.435, licon_top + 0.08)

    # nfet source strapped with li1 past the licon's sides, so its top clears pin A
    source = n_bottom + (WN - 0.17) / 2
    cell.box("li1", 0.095, source, 0.425, source + 0.17)
    cell.box("li1", 0.175, 0.0, 0.345, source + 0.17)

    # pfet sources to VPWR from their licons' straps, clear of pin A; drains joined into Y
    cell.box("li1", x0 + 0.04, p_strap, x0 + 0.04 + LICON, cell.height)
    cell.box("li1", p_source, p_strap, p_source + LICON, cell.height)
    cell.pin("Y", "li1", p_drain, n_bottom + 0.045, max(p_drain, n_drain) + LICON, p_top - 0.135)
    return cell.finish()


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brick7__inv_1.gds")
