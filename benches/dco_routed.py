import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dco.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = ("brick7__nand2_1", "brick7__dly2_1", "brick7__buf_1")
# the block's ring nets and the bench's names for them
NETS = {f"ring[{stage}]": f"ring{stage}" for stage in range(5)}
SETTINGS = {0: "100n", 12: "200n"}
LIMIT_PCT = 15.0
UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


class RoutedError(Exception):
    pass


def number(word, line):
    try:
        return float(word)
    except ValueError:
        raise RoutedError(f"not a number in SPEF line: {line.strip()}") from None


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def wire_capacitance(text, nets):
    """Capacitance (F) of each named net: its ground and coupling entries in the SPEF, every coupling
    taken as if to ground. The *D_NET total must agree with the entries."""
    unit = None
    names = {}
    totals, entries = {}, {}
    current = None
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise RoutedError(f"unknown capacitance unit: {line.strip()}")
            unit = number(words[1], line) * UNITS[words[2].upper()]
        elif key == "*NAME_MAP":
            section = "map"
        elif key == "*D_NET":
            if len(words) != 3:
                raise RoutedError(f"garbled *D_NET line: {line.strip()}")
            current = unescape(names.get(words[1], words[1]))
            totals[current] = number(words[2], line)
            entries[current] = 0.0
            section = "net"
        elif key in ("*CONN", "*RES"):
            section = key
        elif key == "*CAP":
            section = "cap"
        elif key == "*END":
            current, section = None, None
        elif section == "map" and re.fullmatch(r"\*\d+", key):
            if len(words) != 2:
                raise RoutedError(f"garbled name map line: {line.strip()}")
            names[key] = words[1]
        elif section == "cap":
            if len(words) not in (3, 4) or not words[0].isdigit():
                raise RoutedError(f"garbled *CAP line: {line.strip()}")
            entries[current] += number(words[-1], line)
        elif section == "*RES":
            if len(words) != 4 or not words[0].isdigit():
                raise RoutedError(f"garbled *RES line: {line.strip()}")
            number(words[3], line)
        elif section == "*CONN":
            if key not in ("*I", "*P") or len(words) < 3:
                raise RoutedError(f"garbled *CONN line: {line.strip()}")
        elif key.startswith("*") and section == "map":
            section = None
    if unit is None:
        raise RoutedError("the SPEF has no *C_UNIT")

    found = {}
    for net in nets:
        if net not in totals:
            raise RoutedError(f"the SPEF has no net {net}")
        if abs(entries[net] - totals[net]) > 0.01 * max(totals[net], 1e-9):
            raise RoutedError(f"net {net}: entries add up to {entries[net]:g}, its *D_NET says {totals[net]:g}")
        found[net] = totals[net] * unit
    return found


def ring_deck(setting, stop, capacitors):
    """The bench's own ring and sequence at tt, for one setting, with a capacitor to ground on each named net."""
    text = BENCH.read_text()
    body = text[text.index("\n") + 1:text.index("let f_fast_mhz")]
    sequence = "foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12"
    if body.count(sequence) != 1 or body.count("let stop = 100n") != 1 or body.count("\n.control") != 1:
        raise RoutedError(f"{BENCH}: the ring's sequence is not where it was")
    body = body.replace(sequence, f"foreach setting {setting}").replace("let stop = 100n", f"let stop = {stop}")
    wires = "".join(f"cwire_{net} {net} 0 {value:.6g}\n" for net, value in capacitors.items())
    body = body.replace("\n.control", "\n" + wires + ".control", 1)
    lines = [f"* dco ring at setting {setting}", f'.lib "{MODELS}" tt', ".temp 25", ".param vdd=1.8"]
    for cell in CELLS:
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not netlist.exists():
            raise RoutedError(f"{netlist}: run make extract first")
        lines.append(f'.include "{netlist}"')
    return "\n".join(lines + [body, "quit", ".endc", ".end", ""])


def period(deck, setting, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    match = re.search(rf"^period_ns_s{setting}\s*=\s*([-+\d.eE]+)\s*$", done.stdout, re.M)
    if not match:
        raise RoutedError(f"setting {setting}: no period, see {folder / 'ngspice.out'}")
    return float(match.group(1))


def compare(routed, bench):
    """Difference of the routed period from the bench's, in percent of the bench's."""
    return 100 * (routed - bench) / bench


def main(argv=None):
    parser = argparse.ArgumentParser(description="the DCO ring's period with the routed block's wire capacitances")
    parser.add_argument("--spef", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "dco_routed")
    args = parser.parse_args(argv)
    try:
        wires = wire_capacitance(args.spef.read_text(), NETS)
        capacitors = {NETS[net]: value for net, value in wires.items()}
        for net, value in capacitors.items():
            print(f"wire_ff_{net} = {value * 1e15:.4f}")
        worst = 0.0
        for setting, stop in SETTINGS.items():
            bench = period(ring_deck(setting, stop, {}), setting, args.work / f"bench_s{setting}")
            routed = period(ring_deck(setting, stop, capacitors), setting, args.work / f"routed_s{setting}")
            difference = compare(routed, bench)
            worst = max(worst, abs(difference))
            print(f"bench_period_ns_s{setting} = {bench:.4f}")
            print(f"routed_period_ns_s{setting} = {routed:.4f}")
            print(f"difference_pct_s{setting} = {difference:.2f}")
    except (OSError, RoutedError) as error:
        print(f"dco_routed: {error}", file=sys.stderr)
        return 2
    if worst > LIMIT_PCT:
        print(f"dco_routed: the routed ring is {worst:.2f} % from the bench, more than {LIMIT_PCT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
