import os
import re
import sys
from pathlib import Path

CODES = range(4)
POLARITIES = ("up", "down")
TA, TB = 150e-12, 10e-12
LINE = re.compile(r"^\s*([a-z][\w]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def read(text):
    """name = number lines of an ngspice log; a garbled number is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"not a number: {line.strip()}") from None
    return found


def need(values, name):
    if name not in values:
        raise BenchError(f"the bench printed no {name}")
    return values[name]


def figures(values):
    """Per code: the narrower polarity's filtered width, its charge and its ratio to the delay; and the span.
    A code whose search does not bracket the upset in both polarities has no figures, and its reason is
    returned with the others; without codes 0 and 3 there is no span."""
    result, unmeasured = {}, []
    for code in CODES:
        widths = {}
        for polarity in POLARITIES:
            # the bisection holds only if the low end of its interval leaves Y alone and the high end upsets it
            if need(values, f"lo_upset_{polarity}_c{code}") != 0 or need(values, f"hi_upset_{polarity}_c{code}") != 1:
                unmeasured.append(f"code {code}, glitch {polarity}: the interval of I0 does not bracket the upset")
                continue
            widths[polarity] = (need(values, f"width_ps_{polarity}_c{code}"), need(values, f"i0_ua_{polarity}_c{code}"))
        if len(widths) < len(POLARITIES):
            continue
        narrower = min(POLARITIES, key=lambda polarity: (widths[polarity][0], polarity))
        width, current = widths[narrower]
        delay = need(values, f"delay_ps_c{code}")
        result[f"filtered_ps_c{code}"] = width
        result[f"charge_fc_c{code}"] = current * 1e-6 * (TA - TB) * 1e15
        result[f"ratio_c{code}"] = width / delay
    if "filtered_ps_c0" in result and "filtered_ps_c3" in result:
        result["span"] = result["filtered_ps_c3"] / result["filtered_ps_c0"]
    return result, unmeasured


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found, unmeasured = figures(read((folder / "run.log").read_text()))
    except (OSError, BenchError) as error:
        print(f"setf: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # the rows of a code left without figures fail in signoff as unmeasured
    for reason in unmeasured:
        print(f"setf: {reason}, so that code has no figures", file=sys.stderr)
    return 0 if found else 1


if __name__ == "__main__":
    sys.exit(main())
