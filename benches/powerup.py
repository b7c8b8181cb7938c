"""Figures of the power-up bench (benches/powerup.sp) from the waveforms it writes to powerup.txt.

For each delay cell, code and edge of A, Y follows the edge when it stands on A's old side as A crosses half the
supply, crosses half the supply in A's direction later, and ends within a tenth of the supply of A's new rail.
The delay runs from A's crossing to Y's first crossing after it. Printed for each cell: the count of cases
powered up from 0 V in which Y does not follow (missed), and the greatest change of the delay of those that do
against the same case started from its operating point (shift_pct). A case started from its operating point
that does not follow is an error of the bench, as is a missing, short or garbled file.
"""
import os
import sys
from pathlib import Path

DRIVES = (1, 2)
CODES = range(4)
EDGES = {"r": "rise", "f": "fall"}
# A moves 1 us after the supply ramp ends at 1 ns; no crossing before this time belongs to the edge
EDGE_AFTER = 500e-9
# Y ends within this part of the supply from A's new rail
SETTLED = 0.1


class BenchError(Exception):
    pass


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise BenchError(f"{path}: a vector name is repeated in the header")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line.strip()}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return columns


def column(columns, name):
    if name not in columns:
        raise BenchError(f"the bench wrote no {name}")
    return columns[name]


def crossing(times, values, level, rising, after):
    """The first time after `after` at which values cross level in the given sense, interpolated; None if never."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        before, now = values[i - 1], values[i]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return times[i - 1] + (level - before) * (times[i] - times[i - 1]) / (now - before)
    return None


def level_at(times, values, when):
    """values at time `when`, interpolated between the points around it."""
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            part = (when - times[i - 1]) / span if span > 0 else 1.0
            return values[i - 1] + part * (values[i] - values[i - 1])
    raise BenchError(f"the waveforms end before {when:.4g} s")


def delay(times, a, y, rising, supply):
    """Y's delay after A's edge, or None when Y does not follow it."""
    half = supply / 2
    start = crossing(times, a, half, rising, EDGE_AFTER)
    if start is None:
        raise BenchError("A does not cross half the supply after the ramp")
    old = level_at(times, y, start)
    if (old >= half) if rising else (old <= half):
        return None
    end = crossing(times, y, half, rising, start)
    if end is None:
        return None
    last = y[-1]
    settled = last >= (1 - SETTLED) * supply if rising else last <= SETTLED * supply
    return end - start if settled else None


def figures(columns):
    """The printed figures, by name."""
    times = column(columns, "time")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("time does not increase")
    a_rise = column(columns, "v(ar)")
    supply = max(a_rise)
    if supply <= 0:
        raise BenchError("A never rises")
    a_wave = {("r", "u"): a_rise, ("r", "o"): a_rise,
              ("f", "u"): column(columns, "v(afu)"), ("f", "o"): column(columns, "v(afo)")}
    result = {}
    for drive in DRIVES:
        cell = f"dly2_{drive}"
        missed, shifts = 0, []
        for code in CODES:
            for edge, word in EDGES.items():
                rising = edge == "r"
                name = f"y{drive}{code}{edge}"
                reference = delay(times, a_wave[edge, "o"], column(columns, f"v({name}o)"), rising, supply)
                if reference is None:
                    raise BenchError(f"{cell} code {code}, A {word}: Y does not follow when started from its operating point")
                powered = delay(times, a_wave[edge, "u"], column(columns, f"v({name}u)"), rising, supply)
                result[f"{cell}_{word}_ps_c{code}"] = reference * 1e12
                if powered is None:
                    missed += 1
                    continue
                shift = 100 * abs(powered - reference) / reference
                result[f"{cell}_{word}_shift_pct_c{code}"] = shift
                shifts.append(shift)
        result[f"{cell}_missed"] = missed
        # with no case that follows there is no shift, and its row fails in signoff as unmeasured
        if shifts:
            result[f"{cell}_shift_pct"] = max(shifts)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read(folder / "powerup.txt"))
    except (OSError, BenchError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
