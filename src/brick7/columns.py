import math
from dataclasses import dataclass

from bricklint.pcells.devices import devices
from bricklint.pcells.stack import licon_rows


class Spans:
    """The column cells' rows, from the rule file: diffusions, contact rows, gate contacts and their li1."""

    def __init__(self, rules):
        device = devices(rules)
        self.rules = rules
        self.device = device
        self.grid = rules.grid
        self.licon = device.licon
        self.pitch = device.licon + device.licon_space
        self.n_bottom = rules.get("diffusion.n_bottom")
        self.n_width = round(rules.get("diffusion.n_top") - self.n_bottom, 6)
        self.p_top = rules.get("diffusion.p_top")

        # gate contacts between the diffusions, with their poly pad, li1 pad and npc
        self.gate_licon = (round(rules.get("diffusion.n_top") + device.licon_poly_diff, 6),
                           round(rules.get("diffusion.n_top") + device.licon_poly_diff + device.licon, 6))
        self.pad = round(device.licon + 2 * device.licon_poly_side, 6)
        self.pad_poly = (round(self.gate_licon[0] - device.licon_poly_end, 6),
                         round(self.gate_licon[1] + device.licon_poly_end, 6))
        self.npc = (round(self.gate_licon[0] - device.npc_licon, 6), round(self.gate_licon[1] + device.npc_licon, 6))
        pad = (round(self.gate_licon[0] - device.li_licon, 6), round(self.gate_licon[1] + device.li_licon, 6))

        # a pad's li1 reaches a free met1 track below or above the one it covers, far enough to hold an mcon
        free = rules.get("tracks.horizontal_free")
        cut = rules.get("access.cut") / 2
        covered = next(index for index, y in enumerate(free) if pad[0] <= y <= pad[1])
        below = round(free[covered - 1] - cut, 6)
        self.pad_li = {"pad": pad, "mid": (pad[0], round(free[covered + 1] + cut, 6)),
                       "up": (pad[0], round(free[covered + 2] + cut, 6)), "down": (below, pad[1]),
                       "full": (below, round(free[covered + 2] + cut, 6))}

        # n contacts keep their li1 at li1 spacing below the pads' li1
        n_li_top = round(pad[0] - device.li_space, 6)
        self.n_licon = round(n_li_top - device.li_licon - device.licon, 6)
        self.n_contact = (round(self.n_licon - device.li_licon, 6), n_li_top)

        # every p contact has a licon at the top row of the widest pfet, so runs of two widths share it
        p_bottom = rules.get("diffusion.p_bottom")
        count, offset = licon_rows(rules, self.p_top - p_bottom)
        self.p_licon = round(p_bottom + offset + (count - 1) * self.pitch, 6)
        self.p_contact = (round(self.p_licon - (count - 1) * self.pitch - device.li_licon, 6),
                          round(self.p_licon + device.licon + device.li_licon, 6))

    def snap(self, value):
        return math.ceil(value / self.grid - 1e-6) * self.grid

    def width(self, column, row):
        return self.licon if column.kind == "c" else (column.ln if row == "n" else column.lp)

    def end(self, column):
        """Diffusion past the edge of a contact or gate column at the end of a run."""
        return self.device.licon_diff_end if column.kind == "c" else self.device.diff_past_gate

    def poly_half(self, column):
        if column.kind != "g":
            return None
        return max(self.pad / 2 if column.pad else 0, column.ln / 2 if column.n else 0,
                   column.lp / 2 if column.p else 0)

    def li1(self, column):
        """(bottom, top, net) of each li1 piece a column draws between the rails."""
        if column.kind == "g":
            return [(*self.pad_li[column.li], column.net)] if column.pad else []
        if column.kind != "c":
            return []
        if column.strap:
            return [(self.n_contact[0], self.p_contact[1], column.n)]
        pieces = []
        if column.n:
            pieces.append((*self.n_contact, column.n))
        if column.p:
            pieces.append((*self.p_contact, column.p))
        return pieces

    def li1_distance(self, left, right):
        """Least centre distance of two li1 columns a licon wide, from their y spans."""
        space = self.device.li_space
        least = 0.0
        for bottom, top, net in self.li1(left):
            for other_bottom, other_top, other_net in self.li1(right):
                if net == other_net:
                    continue
                gap = max(other_bottom - top, bottom - other_top)
                if gap >= space:
                    continue
                reach = space if gap <= 0 else math.sqrt(space ** 2 - gap ** 2)
                least = max(least, self.licon + reach)
        return least

    def landings(self):
        """Least centre distance in x of two met1 landings on neighbouring free tracks."""
        rules = self.rules
        gap = rules.get("tracks.horizontal_pitch") - rules.get("access.landing_width")
        return self.snap(rules.get("access.landing_length") + math.sqrt(self.device.met1_space ** 2 - gap ** 2))

    def room(self, length):
        """Room to add beside a contact next to a gate of this length, so that landings over the two clear."""
        return max(0.0, round(self.landings() - (length / 2 + self.device.licon_gate + self.licon / 2), 3))

    def place(self, columns, start, track=None):
        """Centres of columns from left to right, each as close as the rules of both rows and the band allow;
        a column to align moves right onto the next vertical track that track(x) gives."""
        device = self.device
        last = {"n": None, "p": None}
        ended = {"n": None, "p": None}
        placed = []
        for column in columns:
            if column.kind == "break":
                for row in ("n", "p"):
                    before = last[row]
                    if before is not None:
                        ended[row] = before.x + self.width(before, row) / 2 + self.end(before)
                    last[row] = None
                continue

            least = start
            for row in ("n", "p"):
                if not column.has(row):
                    continue
                before = last[row]
                if before is None and ended[row] is not None:
                    least = max(least, ended[row] + device.diff_space + self.end(column) + self.width(column, row) / 2)
                elif before is not None:
                    spacing = (device.licon_space if before.kind == column.kind == "c" else
                               device.poly_space if before.kind == column.kind == "g" else device.licon_gate)
                    least = max(least, before.x + self.width(before, row) / 2 + spacing + self.width(column, row) / 2)

            for other in placed:
                if column.kind == other.kind == "g" and column.net != other.net:
                    least = max(least, other.x + self.poly_half(other) + device.poly_space + self.poly_half(column))
                least = max(least, other.x + self.li1_distance(other, column))
            least += column.space
            column.x = track(least) if column.align else self.snap(least)
            placed.append(column)
            for row in ("n", "p"):
                if column.has(row):
                    last[row] = column
        return columns


@dataclass
class Column:
    kind: str                   # "c" contact, "g" gate, "break" between two diffusions
    n: str | None = None
    p: str | None = None
    ln: float = 0.15
    lp: float = 0.15
    pad: str | None = None      # "n", "p" or "both": the gate has a licon in the band
    li: str = "pad"             # a pad's li1: "pad", or reaching a met1 track: "mid", "up", "down", "full"
    align: bool = False         # centred on a vertical track, as a pin's access point needs
    space: float = 0.0          # more room on the left than the rules of the band and the rows ask
    x: float = 0.0

    def has(self, row):
        return self.kind in ("c", "g") and (self.n if row == "n" else self.p) is not None

    @property
    def strap(self):
        return self.kind == "c" and self.n is not None and self.n == self.p

    @property
    def net(self):
        return self.n if self.pad in ("n", "both") or self.p is None else self.p
