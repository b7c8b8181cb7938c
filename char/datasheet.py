"""The datasheet of every brick7 cell, read from the committed Liberty files at tt, ss and ff.

For each cell: area, leakage beside the leakage of the same cell with standard
pfets, each pin's function and capacitance, and for each timing arc the delay,
output transition and energy of each output edge at a reference point of 0.1 ns
input transition and four inputs of brick7__inv_1 at that corner as the load.
brick7's energy tables leave the load's C*V^2 out, so each edge's energy is the
cell's own. Last, where brick7 is better or worse than the kit, from the figures
that char.compare wrote to build/compare/figures.json.

The standard pfets' leakage is read from reports/leakage_standard_pfet.txt,
which --before-from writes from the three Liberty files of that run.

    python -m char.datasheet [--comparison FILE] [--before-from DIR] [--write]
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from char import libread
from char.compare import B7, FIGURES, CompareError, publish

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {corner: ROOT / "lib" / name for corner, name in (
    ("tt", "brick7__tt_025C_1v80.lib"), ("ss", "brick7__ss_100C_1v60.lib"), ("ff", "brick7__ff_n40C_1v95.lib"))}
REPORT = ROOT / "reports" / "datasheet.txt"
BEFORE = ROOT / "reports" / "leakage_standard_pfet.txt"
# cells drawn after the standard-pfet release, which the record cannot hold, and cells of that
# release that tie_1 has since replaced
LATER = ("brick7__inv_2", "brick7__buf_2", "brick7__tie_1", "brick7__dff_1", "brick7__nand2_1")
REPLACED = ("brick7__tiehi", "brick7__tielo")
BEFORE_RUN = ("characterised by make char at commit 13bb734 (standard pfets) with the three corners"
              " of the locked limits and gmin 1e-15, 2026-12-20")
# below this a leakage is numerical noise (the tie cells read about 1e-8 nW, of either sign)
NOISE = 1e-6
SLEW = 0.1
FANOUT = 4


@dataclass
class Arc:
    """Delays (ns) and output transitions (ns) for each output edge, and energy per cycle (pJ)."""

    delay: dict
    transition: dict
    energy: float


# liberty tables
def cell(library, name):
    try:
        return library.named("cell", name)
    except libread.LibertyError:
        raise CompareError(f"{library.args[0]} has no cell {name}") from None


def reference_load(library, prefix):
    return FANOUT * cell(library, prefix + "inv_1").named("pin", "A").number("capacitance")


def _one(groups, what):
    if len(groups) != 1:
        raise CompareError(f"{len(groups)} {what}")
    return groups[0]


def arc(library, name, related, output, slew, load, when=None, edges=("rise", "fall"), switching=()):
    """The figures of one arc. when=None takes the arc without a condition.

    edges names the output edges the arc is read for, and each comes from the one
    timing group whose condition matches; switching names the input pins whose own
    energy tables count with the arc."""
    pin = cell(library, name).named("pin", output)
    delay, transition, energy = {}, {}, 0.0
    for edge in edges:
        condition = when[edge] if isinstance(when, dict) else when
        label = f"{name} {related} to {output} when {condition or 'any'}"
        timing = _one([g for g in pin.all("timing") if g.attrs.get("related_pin") == related
                       and g.attrs.get("when") == condition], f"timing groups for {label}")
        power = _one([g for g in pin.all("internal_power") if g.attrs.get("related_pin") == related
                      and g.attrs.get("when") == condition], f"internal_power groups for {label}")
        for kind, into in ((f"cell_{edge}", delay), (f"{edge}_transition", transition)):
            into[edge] = libread.table(library, _one(timing.all(kind), f"{kind} tables for {label}")).at(slew, load)
        energy += libread.table(library, _one(power.all(f"{edge}_power"), f"{edge}_power tables for {label}")).at(slew, load)
    for name_in in switching:
        for edge in edges:
            energy += input_energy(library, name, name_in, edge, slew)
    return Arc(delay, transition, energy)


def input_energy(library, name, pin, edge, slew):
    """The energy table of an input pin for one input edge at this transition, 0 where the pin has none."""
    total = 0.0
    for group in cell(library, name).named("pin", pin).all("internal_power"):
        total += libread.table(library, _one(group.all(f"{edge}_power"), f"{edge}_power of {name} {pin}")).at(slew)
    return total


CONSTRAINTS = ("setup_", "hold_", "recovery_", "removal_")


def arcs(library, cell, load):
    """(label, edge) -> (delay ns, transition ns, energy pJ) for every timing group of the cell."""
    found = {}
    for pin in cell.all("pin"):
        powers = pin.all("internal_power")
        for timing in pin.all("timing"):
            # setup and hold are constraints on the pin, with no delay or energy of their own
            if timing.attrs.get("timing_type", "").startswith(CONSTRAINTS):
                continue
            related, when = timing.attrs.get("related_pin"), timing.attrs.get("when")
            label = f"{related} to {pin.args[0]}" + (f" when {when}" if when else "")
            matches = [g for g in powers if g.attrs.get("related_pin") == related and g.attrs.get("when") == when]
            if len(matches) != 1:
                raise CompareError(f"{cell.args[0]} {label}: {len(matches)} internal_power groups")
            for edge in ("rise", "fall"):
                tables = timing.all(f"cell_{edge}")
                if not tables:
                    continue
                transition = timing.all(f"{edge}_transition")
                energy = matches[0].all(f"{edge}_power")
                if len(tables) != 1 or len(transition) != 1 or len(energy) != 1:
                    raise CompareError(f"{cell.args[0]} {label}: the {edge} tables are not one each")
                found[(label, edge)] = tuple(libread.table(library, group[0]).at(SLEW, load)
                                             for group in (tables, transition, energy))
    return found


def cycles(found):
    """Energy per cycle (pJ) of each related pin: the rise and fall of one arc, or of two one-edge arcs
    of the same pin, as the C-element's are. Any other shape raises."""
    by_pin = {}
    for (label, edge), values in found.items():
        by_pin.setdefault(label.split(" to ")[0], {}).setdefault(label, {})[edge] = values[2]
    sums = {}
    for pin, labels in by_pin.items():
        for label, edges in labels.items():
            if len(edges) == 2:
                sums[label] = edges["rise"] + edges["fall"]
        single = {label: edges for label, edges in labels.items() if len(edges) == 1}
        if single:
            kinds = sorted(edge for edges in single.values() for edge in edges)
            if kinds != ["fall", "rise"]:
                raise CompareError(f"{pin}: one-edge arcs {sorted(single)} do not make one cycle")
            sums[" and ".join(single)] = sum(value for edges in single.values() for value in edges.values())
    return sums


def cell_names(libraries):
    """The cells of the first corner, which every other corner must hold in the same order."""
    (first, library), *others = libraries.items()
    names = [cell.args[0] for cell in library.all("cell")]
    for corner, other in others:
        if [cell.args[0] for cell in other.all("cell")] != names:
            raise CompareError(f"the {first} and {corner} Liberty files hold different cells")
    return names


def leakage(cells, name):
    """{corner: cell_leakage_power nW} of one cell, or None when no corner states it."""
    stated = [corner for corner, cell in cells.items() if "cell_leakage_power" in cell.attrs]
    if not stated:
        return None
    if len(stated) != len(cells):
        missing = [corner for corner in cells if corner not in stated]
        raise CompareError(f"{name}: no cell_leakage_power at {', '.join(missing)}")
    values = {corner: cell.number("cell_leakage_power") for corner, cell in cells.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise CompareError(f"{name}: cell_leakage_power is not a finite number")
    return values


def ratio(before, after):
    """before / after, or None where either figure is at or below NOISE."""
    if before <= NOISE or after <= NOISE:
        return None
    return before / after


def leakage_line(after, before):
    def joined(values):
        return " / ".join(f"{value:.4g}" for value in values)

    ratios = [ratio(before[corner], after[corner]) for corner in after]
    return (f"leakage nW, {' / '.join(after)}: {joined(after.values())};"
            f" with standard pfets {joined(before[corner] for corner in after)},"
            " ratio " + " / ".join("noise" if value is None else f"{value:.4g}" for value in ratios))


# standard pfets' leakage
def before_report(libraries, directory):
    """The record of the standard pfets' leakage, from {corner: library} read from directory."""
    for corner, library in libraries.items():
        if library.args != [CORNERS[corner].stem]:
            raise CompareError(f"{directory}: the {corner} file holds library {library.args}, not {CORNERS[corner].stem}")
    files = [CORNERS[corner].name for corner in libraries]
    lines = [f"# generated by char/datasheet.py (--before-from {directory}) from "
             + ", ".join(files[:-1]) + " and " + files[-1],
             "# " + BEFORE_RUN,
             "# cell_leakage_power in nW, as read from each file",
             f"{'cell':<20}" + "".join(f"{corner:>16}" for corner in libraries)]
    for name in cell_names(libraries):
        values = leakage({corner: library.named("cell", name) for corner, library in libraries.items()}, name)
        if values is not None:
            lines.append(f"{name:<20}" + "".join(f"{value!r:>16}" for value in values.values()))
    return "\n".join(lines) + "\n"


def read_before(path, corners):
    """{cell: {corner: nW}} from the record; a row that is not a cell and one number for each corner raises."""
    if not path.is_file():
        raise CompareError(f"{path.name}: no such report; `python -m char.datasheet --before-from DIR --write` writes it")
    heading, found = ["cell", *corners], {}
    seen_heading = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if not seen_heading:
            if fields != heading:
                raise CompareError(f"{path.name}:{number}: the heading is {line.strip()!r}, not {' '.join(heading)}")
            seen_heading = True
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            values = []
        if len(fields) != len(heading) or len(values) != len(corners) or not all(map(math.isfinite, values)):
            raise CompareError(f"{path.name}:{number}: garbled row {line.strip()!r}")
        if fields[0] in found:
            raise CompareError(f"{path.name}:{number}: {fields[0]} stated twice")
        found[fields[0]] = dict(zip(corners, values))
    if not seen_heading:
        raise CompareError(f"{path.name}: no heading row")
    return found


# beside the kit
def verdict(share):
    """brick7 against the kit from the ratio brick7 / kit, where less is better for every figure."""
    if share is None:
        return "noise"
    if not math.isfinite(share) or share <= 0:
        raise CompareError(f"ratio {share!r} is no positive number")
    if share < 1:
        return f"better by {(1 - share) * 100:.1f} %"
    if share > 1:
        return f"worse by {(share - 1) * 100:.1f} %"
    return "equal"


def read_comparison(path):
    """The figures of char.compare; a missing or garbled file raises."""
    try:
        data = json.loads(Path(path).read_text())
        corners = list(data["corners"])
        for pair in data["pairs"]:
            for row in pair["rows"]:
                if sorted(row["values"]) != sorted(corners) or not all(len(v) == 3 for v in row["values"].values()):
                    raise CompareError(f"{path}: {pair['cell']} {row['figure']} is not given at {', '.join(corners)}")
    except OSError:
        raise CompareError(f"{path}: no comparison; `make compare` writes it") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CompareError(f"{path}: garbled comparison ({error!r})") from None
    return data


def beside_kit(comparison, name, corners):
    """The lines that say where the cell is better or worse than each kit circuit it was paired with."""
    if list(comparison["corners"]) != corners:
        raise CompareError(f"the comparison's corners {comparison['corners']} are not {corners}")
    lines = []
    for pair in comparison["pairs"]:
        if pair["cell"] != name:
            continue
        lines.append(f"  beside the kit's {pair['kit']}, {' / '.join(corners)}:")
        for row in pair["rows"]:
            verdicts = [verdict(row["values"][corner][2]) for corner in corners]
            said = verdicts[0] if len(set(verdicts)) == 1 else " / ".join(verdicts)
            lines.append(f"    {row['figure']}: {said}")
    return lines or ["  no kit equivalent in the comparison"]


# datasheet
def report(libraries, before, comparison):
    """The datasheet as text, from {corner: library}, the standard pfets' leakage {cell: {corner: nW}} and
    the comparison's figures."""
    corners = list(libraries)
    first = corners[0]

    def joined(values, scale, digits):
        return " / ".join(f"{value * scale:.{digits}f}" for value in values)

    loads = {corner: reference_load(library, B7) for corner, library in libraries.items()}
    names = cell_names(libraries)
    files = [CORNERS[corner].name for corner in corners]
    lines = ["# generated by char/datasheet.py from " + ", ".join(files) + " and " + BEFORE.name,
             f"# reference point: input transition {SLEW} ns; load four inputs of brick7__inv_1: "
             + ", ".join(f"{corner} {load * 1000:.2f} fF" for corner, load in loads.items()),
             f"# figures are {' / '.join(corners)}; energy leaves out the load's C*V^2. The energy of one output edge"
             " holds the charge the input's driver pushes into VPWR through gate capacitance, which"
             " the other edge gives back, so an edge can read negative; the energy per cycle is the cell's",
             f"# leakage is cell_leakage_power with hvt pfets, then with the standard pfets of {BEFORE.name};"
             f" the ratio is standard over hvt, noise where either figure is {NOISE:g} nW or less",
             "# beside the kit: the figures of reports/kit_comparison.txt, brick7 against the kit, where less is"
             " better for every figure"]
    leaking = set()
    for name in names:
        cells = {corner: library.named("cell", name) for corner, library in libraries.items()}
        main_cell = cells[first]
        lines += ["", f"## {name}", f"area {main_cell.number('area'):.4f} um2"]

        # leakage, now and with standard pfets
        after = leakage(cells, name)
        if after is None:
            lines.append("no transistors, no leakage stated")
        elif name in LATER and name not in before:
            values = " / ".join(f"{value:.4g}" for value in after.values())
            lines.append(f"leakage nW, {' / '.join(after)}: {values}; drawn after the standard-pfet release")
            leaking.add(name)
        elif name not in before:
            raise CompareError(f"{name}: no leakage with standard pfets in {BEFORE.name}")
        else:
            leaking.add(name)
            lines.append(leakage_line(after, before[name]))

        # pins
        for table in main_cell.all("statetable"):
            lines.append(f"statetable ({', '.join(table.args)})")
        shape = [(pin.args[0], pin.attrs.get("direction", "?")) for pin in main_cell.all("pin")]
        for corner, cell in cells.items():
            if [(pin.args[0], pin.attrs.get("direction", "?")) for pin in cell.all("pin")] != shape:
                raise CompareError(f"{name}: the {first} and {corner} pins differ")
        for pin in main_cell.all("pin"):
            direction = pin.attrs.get("direction", "?")
            if direction == "input":
                caps = [cell.named("pin", pin.args[0]).number("capacitance") for cell in cells.values()]
                lines.append(f"pin {pin.args[0]} input, {joined(caps, 1000, 2)} fF")
            else:
                function = pin.attrs.get("function") or pin.attrs.get("state_function", "?")
                lines.append(f"pin {pin.args[0]} {direction}, {function}")

        # arcs
        figures = {corner: arcs(libraries[corner], cells[corner], loads[corner]) for corner in corners}
        for corner in corners[1:]:
            if figures[corner].keys() != figures[first].keys():
                raise CompareError(f"{name}: the {first} and {corner} arcs differ")
        for label, edge in figures[first]:
            values = [figures[corner][(label, edge)] for corner in corners]
            lines.append(f"  {label}, output {edge}: delay {joined((v[0] for v in values), 1000, 1)} ps,"
                         f" transition {joined((v[1] for v in values), 1000, 1)} ps,"
                         f" energy {joined((v[2] for v in values), 1000, 2)} fJ")
        per_cycle = {corner: cycles(found) for corner, found in figures.items()}
        for label in per_cycle[first]:
            lines.append(f"  energy per cycle, {label}:"
                         f" {joined((per_cycle[corner][label] for corner in corners), 1000, 2)} fJ")
        lines += beside_kit(comparison, name, corners)

    unknown = sorted({pair["cell"] for pair in comparison["pairs"]} - set(names))
    if unknown:
        raise CompareError(f"the comparison holds {', '.join(unknown)}, which the Liberty files do not")
    stale = sorted(set(before) - leaking - set(REPLACED))
    if stale:
        raise CompareError(f"{BEFORE.name} holds {', '.join(stale)}, which state no leakage here")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--write", action="store_true", help="rewrite reports/datasheet.txt")
    parser.add_argument("--comparison", type=Path, default=FIGURES, metavar="FILE",
                        help="the figures of python -m char.compare (default: build/compare/figures.json)")
    parser.add_argument("--before-from", type=Path, metavar="DIR",
                        help="read the standard pfets' three Liberty files from DIR and check, or with --write"
                             f" rewrite, reports/{BEFORE.name}")
    args = parser.parse_args(argv)
    status = 0
    try:
        if args.before_from is not None:
            directory = args.before_from.resolve()
            record = before_report({corner: libread.read(directory / path.name) for corner, path in CORNERS.items()},
                                   directory)
            if args.write:
                publish("datasheet", record, BEFORE, True)
            elif not BEFORE.is_file() or BEFORE.read_text() != record:
                print(f"datasheet: {BEFORE.name} differs from the figures in {directory}; --write rewrites it",
                      file=sys.stderr)
                status = 1
        text = report({corner: libread.read(path) for corner, path in CORNERS.items()},
                      read_before(BEFORE, list(CORNERS)), read_comparison(args.comparison))
    except (libread.LibertyError, CompareError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return publish("datasheet", text, REPORT, args.write) or status


if __name__ == "__main__":
    sys.exit(main())
