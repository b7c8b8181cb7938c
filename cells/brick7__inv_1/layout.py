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
    cell.place("stack", x0, n_bottom, kind="n", w=WN, l=L, gates=1, contacts="11")
    n_top = n_bottom + WN
    p_bottom = p_top - WP

    # gates joined to the contact at the left
    cell.box("poly", 0.40, n_top + 0.13, 0.55, p_bottom - 0.13)
    cell.box("poly", 0.40, 0.935, 0.98, 1.085)
    cell.box("poly", 0.83, 0.935, 0.98, p_bottom - 0.13)
    cell.box("poly", 0.155, 0.885, 0.485, 1.155)
    cell.box("licon", 0.235, 0.935, 0.405, 1.105)
    cell.box("npc", 0.135, 0.835, 0.505, 1.205)
    cell.pin("A", "li1", 0.145, 0.855, 0.435, 1.275)

    # sources to the rails, drains joined into Y
    cell.box("li1", 0.175, 0.0, 0.345, n_top)
    cell.box("li1", 0.175, p_bottom, 0.345, cell.height)
    cell.box("li1", 1.035, p_bottom, 1.205, cell.height)
    cell.pin("Y", "li1", 0.605, n_bottom + 0.045, 0.775, p_top - 0.135)
    return cell.finish()


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brick7__inv_1.gds")
