import sys

from bricklint.template import CellLayout

WP = 0.6
WN = 0.42
L = 0.15


def build():
    cell = CellLayout("brick7__inv_1", 3, pins={"A": "input", "Y": "output"})
    rules = cell.rules
    p_top = rules.get("diffusion.p_top")
    n_bottom = rules.get("diffusion.n_bottom")
    x0 = rules.keepout("diff")

    # pfet of two fingers sharing the drain, nfet under the first finger
    cell.place("stack", x0, p_top - WP, kind="p", w=WP, l=L, gates=2, contacts="111")
    cell.place("stack", x0, n_bottom, kind="n", w=WN, l=L, gates=1, contacts="11", li="01")
    n_top = n_bottom + WN
    p_bottom = p_top - WP

    # gates joined to the contact at the left; the licon keeps 0.19 from the
    # nfet (licon.14) and 0.11 from psdm (licon.9), which leaves no slack
    split = rules.get("profile.core.psdm")[0][0]
    licon_bottom, licon_top = n_top + 0.19, split - 0.11
    cell.box("poly", 0.40, n_top + 0.13, 0.55, p_bottom - 0.13)
    cell.box("poly", 0.40, 0.935, 0.98, 1.085)
    cell.box("poly", 0.83, 0.935, 0.98, p_bottom - 0.13)
    cell.box("poly", 0.155, licon_bottom - 0.05, 0.485, licon_top + 0.05)
    cell.box("licon", 0.235, licon_bottom, 0.405, licon_top)
    cell.box("npc", 0.135, licon_bottom - 0.1, 0.505, licon_top + 0.1)
    cell.pin("A", "li1", 0.145, licon_bottom - 0.08, 0.435, licon_top + 0.08)

    # nfet source strapped with li1 past the licon's sides, so its top clears pin A
    source = n_bottom + (WN - 0.17) / 2
    cell.box("li1", 0.095, source, 0.425, source + 0.17)
    cell.box("li1", 0.175, 0.0, 0.345, source + 0.17)

    # pfet sources to VPWR, drains joined into Y
    cell.box("li1", 0.175, p_bottom, 0.345, cell.height)
    cell.box("li1", 1.035, p_bottom, 1.205, cell.height)
    cell.pin("Y", "li1", 0.605, n_bottom + 0.045, 0.775, p_top - 0.135)
    return cell.finish()


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brick7__inv_1.gds")
