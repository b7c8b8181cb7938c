import math
from dataclasses import dataclass

# device rules the placement keeps (um)
LICON = 0.17
LICON_GATE = 0.055
POLY_SPACE = 0.21
LI_SPACE = 0.17
DIFF_SPACE = 0.27
DIFF_END_CONTACT = 0.04
DIFF_END_GATE = 0.25
PAD = 0.27                  # poly around a licon: 0.05 at the sides, 0.08 above and below
GRID = 0.005

# y spans of li1 in a cell of the delay cell's kind: n and p contacts, and a gate's pad with
# its reach to a met1 track
N_CONTACT = (0.265, 0.595)
P_CONTACT = (1.36, 2.03)
PAD_LI = {"pad": (0.765, 1.095), "mid": (0.765, 1.275), "up": (0.765, 1.615), "down": (0.425, 1.095),
          "full": (0.425, 1.615)}


@dataclass
class Column:
    kind: str                   # "c" contact, "g" gate, "break" between two diffusions
    n: str | None = None
    p: str | None = None
    ln: float = 0.15
    lp: float = 0.15
    pad: str | None = None      # "n", "p" or "both": the gate has a licon in the band
    li: str = "pad"             # a pad's li1: "pad", or reaching a met1 track: "mid", "up", "down"
    align: bool = False         # centred on a vertical track, as a pin's access point needs
    space: float = 0.0          # more room on the left than the rules of the band and the rows ask
    x: float = 0.0

    def width(self, row):
        return LICON if self.kind == "c" else (self.ln if row == "n" else self.lp)

    def has(self, row):
        return self.kind in ("c", "g") and (self.n if row == "n" else self.p) is not None

    @property
    def strap(self):
        return self.kind == "c" and self.n is not None and self.n == self.p

    @property
    def net(self):
        return self.n if self.pad in ("n", "both") or self.p is None else self.p

    def poly_half(self):
        if self.kind != "g":
            return None
        return max(PAD / 2 if self.pad else 0, self.ln / 2 if self.n else 0, self.lp / 2 if self.p else 0)

    def li1(self):
        """(bottom, top, net) of each li1 piece this column draws between the rails."""
        if self.kind == "g":
            return [(*PAD_LI[self.li], self.net)] if self.pad else []
        if self.kind != "c":
            return []
        if self.strap:
            return [(N_CONTACT[0], P_CONTACT[1], self.n)]
        pieces = []
        if self.n:
            pieces.append((*N_CONTACT, self.n))
        if self.p:
            pieces.append((*P_CONTACT, self.p))
        return pieces


def li1_distance(left, right):
    """Least centre distance of two li1 columns 0.17 wide, from their y spans."""
    least = 0.0
    for bottom, top, net in left.li1():
        for other_bottom, other_top, other_net in right.li1():
            if net == other_net:
                continue
            gap = max(other_bottom - top, bottom - other_top)
            if gap >= LI_SPACE:
                continue
            reach = LI_SPACE if gap <= 0 else math.sqrt(LI_SPACE ** 2 - gap ** 2)
            least = max(least, LICON + reach)
    return least


def snap(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def place(columns, start, track=None):
    """Centres of columns from left to right, each as close as the rules of both rows and the band allow;
    a column to align moves right onto the next vertical track that track(x) gives."""
    last = {"n": None, "p": None}
    ended = {"n": None, "p": None}
    placed = []
    for column in columns:
        if column.kind == "break":
            for row in ("n", "p"):
                before = last[row]
                if before is not None:
                    reach = DIFF_END_CONTACT if before.kind == "c" else DIFF_END_GATE
                    ended[row] = before.x + before.width(row) / 2 + reach
                last[row] = None
            continue

        least = start
        for row in ("n", "p"):
            if not column.has(row):
                continue
            before = last[row]
            reach = DIFF_END_CONTACT if column.kind == "c" else DIFF_END_GATE
            if before is None and ended[row] is not None:
                least = max(least, ended[row] + DIFF_SPACE + reach + column.width(row) / 2)
            elif before is not None:
                spacing = (LICON if before.kind == column.kind == "c" else
                           POLY_SPACE if before.kind == column.kind == "g" else LICON_GATE)
                least = max(least, before.x + before.width(row) / 2 + spacing + column.width(row) / 2)

        for other in placed:
            if column.kind == other.kind == "g" and column.net != other.net:
                least = max(least, other.x + other.poly_half() + POLY_SPACE + column.poly_half())
            least = max(least, other.x + li1_distance(other, column))
        least += column.space
        column.x = track(least) if column.align else snap(least)
        placed.append(column)
        for row in ("n", "p"):
            if column.has(row):
                last[row] = column
    return columns
