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
