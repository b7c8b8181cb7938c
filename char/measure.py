import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class MeasureError(Exception):
    """A measure that ngspice did not give, or gave as no number."""


def read(text, names):
    """The named values from ngspice's output; a missing or garbled one is an error naming it."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"measure {name} is not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise MeasureError(f"measure {name} is not finite: {line.strip()}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice gave no value for {', '.join(missing[:5])}"
                           + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return found


def monotonic_in_load(values, what):
    """A delay or transition table must not fall as the load grows, in any row."""
    for row, entries in enumerate(values):
        for column in range(1, len(entries)):
            if entries[column] < entries[column - 1]:
                raise MeasureError(f"{what}: falls from {entries[column - 1]:.6g} to {entries[column]:.6g} "
                                   f"between loads {column - 1} and {column} of slew {row}")
    return values


# share of an arc's charge per cycle that the supply current over the window's last tenth, drawn for
# the whole window, may reach
SETTLED = 0.01


def settled(charges, tail, span, what):
    """An edge has settled when its supply current at the end of the window, over the whole window, is
    at most SETTLED of the arc's charge per cycle (the sum of its edges' charges, taken unsigned). A
    window that closes early leaves dynamic current in the tail, which would be taken for leakage."""
    cycle = sum(abs(charge) for charge in charges)
    if not abs(tail) * span <= SETTLED * cycle:
        raise MeasureError(f"{what}: not settled, the supply current at the end of the window is "
                           f"{abs(tail):.3g} A, {abs(tail) * span / cycle:.1%} of the cycle's charge "
                           f"over the window")
