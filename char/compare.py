"""brick7 beside sky130_fd_sc_hd, both simulated in one bench.

Each pair of char/pairs.toml runs in one ngspice process at each corner of the locked limits: the
brick7 cell and its kit circuit, both from `signoff extract` netlists, see the same input ramps and
the same load capacitor, each on its own supply. The report gives every figure of both and the ratio
brick7 / kit; build/compare/figures.json keeps the same figures for the datasheet.

    python -m char.compare [--jobs N] [--write]
"""

import argparse
import itertools
import json
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from bricklint.model import ReadError
from bricklint.readers import read_lef_headers
from char import cells, run, spice, workers
from char.measure import MeasureError, settled

ROOT = Path(__file__).resolve().parents[1]
PAIRS = ROOT / "char" / "pairs.toml"
REPORT = ROOT / "reports" / "kit_comparison.txt"
FIGURES = ROOT / "build" / "compare" / "figures.json"
WORK = ROOT / "build" / "compare"
HD_LEF = spice.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
B7, HD = "brick7__", "sky130_fd_sc_hd__"
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
# a leakage at or below this many nW is numerical noise (the tie cells read about 1e-8 nW, of either sign)
NOISE = 1e-6
# a held output must sit within this share of the swing from its rail
HELD = 0.1
LEAD = 0.2e-9


class CompareError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    nets: dict


@dataclass
class Pair:
    cell: str
    label: str
    kit: list
    when: list | None = None


@dataclass
class Conditions:
    ramp: float
    load: float
    fanout: int = 0     # brick7__inv_1 gates in place of the capacitor, for the check against the balance bench


@dataclass
class Cycle:
    label: str
    sense: str
    rise: dict
    fall: dict


@dataclass
class Phase:
    start: float
    kind: str
    levels: dict
    moved: list
    cycle: int | None


@dataclass
class Side:
    tag: str
    instances: list
    inputs: list = field(default_factory=list)


# pair table
def instance(line):
    words = line.split()
    if not words or not all(re.fullmatch(r"\w+=\w+", word) for word in words[1:]):
        raise CompareError(f"garbled kit line {line!r}: want CELL PIN=NET ...")
    nets = dict(word.split("=") for word in words[1:])
    if len(nets) != len(words) - 1:
        raise CompareError(f"kit line {line!r} names a pin twice")
    return Instance(words[0], nets)


def read_pairs(path=PAIRS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None
    try:
        conditions = Conditions(float(data["ramp_ns"]) * 1e-9, float(data["load_fF"]) * 1e-15)
        pairs = [Pair(entry["cell"], entry.get("label", entry["kit"][0].split()[0].removeprefix(HD)),
                      [instance(line) for line in entry["kit"]], entry.get("when"))
                 for entry in data.get("pair", [])]
        physical = [(entry["cell"], entry["kit"]) for entry in data.get("physical", [])]
    except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
        raise CompareError(f"{path}: garbled entry ({error!r})") from None
    if not pairs:
        raise CompareError(f"{path}: no pair")
    return conditions, pairs, physical


def netlist(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise CompareError(f"{path.relative_to(ROOT)}: no netlist; `make extract kit-extract` writes it")
    return path


def sides(pair, spec):
    brick7 = Side("b", [Instance(pair.cell, {pin: pin for pin in spec.inputs + spec.outputs})], list(spec.inputs))
    nets = {net for part in pair.kit for net in part.nets.values()}
    for output in spec.outputs:
        if output not in nets:
            raise CompareError(f"{pair.label}: no kit net drives {output}")
    kit = Side("k", pair.kit, [pin for pin in spec.inputs if pin in nets])
    return brick7, kit


# stimulus
def cycles_of(spec, when=None):
    """One cycle of the first input for each arc condition; a state-holding cell's two one-edge arcs
    make one cycle, its side inputs moving between the edges."""
    if not spec.inputs:
        return []
    pin = spec.inputs[0]
    arcs = [arc for arc in spec.arcs if arc.related == pin and (when is None or arc.when in when)]
    if when is not None and sorted({arc.when for arc in arcs}) != sorted(when):
        raise CompareError(f"{spec.name}: no arc from {pin} for each of {when}")
    found = [Cycle(arc.when or "", arc.sense, run.sides_of(spec, arc), run.sides_of(spec, arc))
             for arc in arcs if arc.edge is None]
    edged = [arc for arc in arcs if arc.edge is not None]
    if edged:
        rises = [arc for arc in edged if arc.edge == "rise"]
        falls = [arc for arc in edged if arc.edge == "fall"]
        if len(rises) != 1 or len(falls) != 1 or rises[0].sense != falls[0].sense:
            raise CompareError(f"{spec.name}: the one-edge arcs from {pin} do not make one cycle")
        found.append(Cycle("", rises[0].sense,
                           run.sides_of(spec, rises[0]), run.sides_of(spec, falls[0])))
    if not found:
        raise CompareError(f"{spec.name}: no arc from {pin}")
    return found


def schedule(inputs, cycles, window):
    """The phases of the run: each starts with the edges of the pins it moves and lasts one window.
    A cycle whose side inputs differ between its edges starts from the fall's levels, so it closes."""
    levels = {pin: 0 for pin in inputs}
    phases = []
    clock = LEAD
    if not inputs:
        return phases, clock
    ramp = inputs[0]

    def move(kind, target, cycle):
        nonlocal levels, clock
        moved = [pin for pin in inputs if target[pin] != levels[pin]]
        if not moved:
            if kind in ("rise", "fall"):
                raise CompareError(f"the {kind} phase moves no pin")
            return
        phases.append(Phase(clock, kind, dict(target), moved, cycle))
        levels = dict(target)
        clock += window

    for number, cycle in enumerate(cycles):
        move("setup", {**cycle.fall, ramp: 0}, None)
        move("side", {**cycle.rise, ramp: 0}, number)
        move("rise", {**cycle.rise, ramp: 1}, number)
        move("side", {**cycle.fall, ramp: 1}, number)
        move("fall", {**cycle.fall, ramp: 0}, number)
    move("setup", {pin: 0 for pin in inputs}, None)
    return phases, clock


def waveform(pin, phases, ramp, end, vdd):
    level = 0
    points = [(0.0, 0)]
    for phase in phases:
        if pin in phase.moved:
            points += [(phase.start, level), (phase.start + ramp, phase.levels[pin])]
            level = phase.levels[pin]
    points.append((end, level))
    return "pwl(" + " ".join(f"{t:.6g} {value * vdd:g}" for t, value in points) + ")"


def hold_states(spec):
    """Input levels whose output the cell holds, each with the output low and high."""
    if spec.statetable is None:
        return []
    held = []
    for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
        state = dict(zip(spec.inputs, levels))
        if not run.decided(spec.statetable, state):
            held += [(state, 0), (state, 1)]
    return held


# deck
def node(side, net, prefix=""):
    return POWER[net].replace("vdd", f"{side.tag}{prefix}vdd") if net in POWER else f"{side.tag}{prefix}_{net.lower()}"


def placed(side, name, prefix=""):
    lines = []
    for number, part in enumerate(side.instances):
        ports = cells.subckt_ports(netlist(part.cell), part.cell)
        for pin in ports:
            if pin not in POWER and pin not in part.nets:
                raise CompareError(f"{part.cell}: pin {pin} is not connected")
        for pin in part.nets:
            if pin not in ports:
                raise CompareError(f"{part.cell}: no pin {pin}")
        nodes = [node(side, pin, prefix) if pin in POWER else node(side, part.nets[pin], prefix) for pin in ports]
        lines.append(f"x{name}{number} {' '.join(nodes)} {part.cell}")
    return lines


def deck(pair, spec, corner, conditions):
    """The deck of one pair at one corner, and the names of what it prints."""
    brick7, kit = sides(pair, spec)
    vdd = corner.vdd
    cycles = cycles_of(spec, pair.when)
    window = spice.window(conditions.ramp * (spice.SLEW_HIGH - spice.SLEW_LOW), conditions.load, 1, spec.settle)
    phases, end = schedule(spec.inputs, cycles, window)
    output = spec.outputs[0]
    included = sorted({part.cell for side in (brick7, kit) for part in side.instances}
                      | ({B7 + "inv_1"} if conditions.fanout else set()))
    lines = [f"* {pair.cell} beside {pair.label} at {corner.name}", f'.lib "{spice.MODELS}" {corner.process}']
    lines += [f'.include "{netlist(name).resolve()}"' for name in included]
    lines += [f".temp {corner.temp:g}", f".option {spice.OPTIONS} gmin={spice.LEAKAGE_GMIN:g}"]
    names = []

    # cells under test
    for side in (brick7, kit):
        lines.append(f"v{side.tag}vdd {side.tag}vdd 0 {vdd:g}")
        for pin in side.inputs:
            lines.append(f"v{side.tag}_{pin.lower()} {node(side, pin)} 0 {waveform(pin, phases, conditions.ramp, end, vdd)}")
        lines += placed(side, side.tag)
        for output_pin in spec.outputs:
            if conditions.fanout:
                lines += [f"x{side.tag}load{number} {node(side, output_pin)} 0 0 loadvdd loadvdd {side.tag}load{number}"
                          f" {B7}inv_1" for number in range(conditions.fanout)]
            else:
                lines.append(f"c{side.tag}_{output_pin.lower()} {node(side, output_pin)} 0 {conditions.load:.6g}")
    if conditions.fanout:
        lines.append(f"vloadvdd loadvdd 0 {vdd:g}")

    # held states, one copy each
    held = hold_states(spec)
    nodesets = []
    for number, (state, level) in enumerate(held):
        for side in (brick7, kit):
            prefix = f"h{number}"
            lines.append(f"v{side.tag}{prefix}vdd {side.tag}{prefix}vdd 0 {vdd:g}")
            lines += [f"v{side.tag}{prefix}_{pin.lower()} {node(side, pin, prefix)} 0 {state[pin] * vdd:g}"
                      for pin in side.inputs]
            lines += placed(side, side.tag + prefix, prefix)
            nodesets.append(f"v({node(side, output, prefix)})={level * vdd:g}")
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))
    lines.append(".control")

    # one transient for every phase
    if phases:
        lines.append(f"tran {conditions.ramp / 50:.4g} {end:.6g} 0 {window / 400:.4g}")
        for number, phase in enumerate(phases):
            begin, close = phase.start, phase.start + window
            for side in (brick7, kit):
                tag = f"{side.tag}{number}"
                lines += [f"meas tran {tag}q integ i(v{side.tag}vdd) from={begin:.6g} to={close:.6g}",
                          f"meas tran {tag}l avg i(v{side.tag}vdd) from={close - 0.1 * window:.6g} to={close:.6g}"]
                names += [f"{tag}q", f"{tag}l"]
                for pin in phase.moved:
                    if pin in side.inputs:
                        lines.append(f"meas tran {tag}c{pin.lower()} integ i(v{side.tag}_{pin.lower()})"
                                     f" from={begin:.6g} to={close:.6g}")
                        names.append(f"{tag}c{pin.lower()}")
                if phase.kind in ("rise", "fall"):
                    sense = cycles[phase.cycle].sense
                    out = phase.kind if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[phase.kind]
                    low, high = (spice.SLEW_LOW, spice.SLEW_HIGH) if out == "rise" else (spice.SLEW_HIGH, spice.SLEW_LOW)
                    source, target = node(side, spec.inputs[0]), node(side, output)
                    lines += [f"meas tran {tag}d trig v({source}) val={spice.DELAY * vdd:.6g} td={begin:.6g}"
                              f" {phase.kind}=1 targ v({target}) val={spice.DELAY * vdd:.6g} td={begin:.6g} {out}=1",
                              f"meas tran {tag}s trig v({target}) val={low * vdd:.6g} td={begin:.6g} {out}=1"
                              f" targ v({target}) val={high * vdd:.6g} td={begin:.6g} {out}=1"]
                    names += [f"{tag}d", f"{tag}s"]

    # leakage of the states the inputs decide, then of the held copies
    for number, state in enumerate(run.states_of(spec)):
        for side in (brick7, kit):
            lines += [f"alter @v{side.tag}_{pin.lower()}[pwl] = [ 0 {state[pin] * vdd:g} ]" for pin in side.inputs]
        lines.append("op")
        for side in (brick7, kit):
            lines += [f"let {side.tag}leak{number} = -i(v{side.tag}vdd) * {vdd:g}", f"print {side.tag}leak{number}"]
            names.append(f"{side.tag}leak{number}")
    if held:
        for number in range(len(held)):
            for side in (brick7, kit):
                prefix = f"h{number}"
                lines += [f"let {side.tag}held{number} = -i(v{side.tag}{prefix}vdd) * {vdd:g}",
                          f"let {side.tag}level{number} = v({node(side, output, prefix)})",
                          f"print {side.tag}held{number} {side.tag}level{number}"]
                names += [f"{side.tag}held{number}", f"{side.tag}level{number}"]
    lines += ["quit", ".endc", ".end"]
    layout = {"phases": phases, "cycles": cycles, "window": window, "held": held, "sides": (brick7, kit),
              "states": list(run.states_of(spec))}
    return "\n".join(lines) + "\n", names, layout


# figures
def side_figures(side, values, layout, corner, conditions):
    """Delay, slew and energy of every cycle, capacitance of every input and mean leakage of one side."""
    vdd = corner.vdd
    window, phases = layout["window"], layout["phases"]
    tag = side.tag
    figures = {"cycles": {}, "capacitance": {}}
    for number, cycle in enumerate(layout["cycles"]):
        own = [(index, phase) for index, phase in enumerate(phases) if phase.cycle == number]
        charges = [values[f"{tag}{index}q"] for index, _ in own]
        entry = {}
        for index, phase in own:
            settled(charges, values[f"{tag}{index}l"], window,
                    f"{side.instances[0].cell} {cycle.label or 'cycle'} {phase.kind} at {corner.name}")
            if phase.kind in ("rise", "fall"):
                delay, slew = values[f"{tag}{index}d"], values[f"{tag}{index}s"]
                if not 0 < delay < window or not 0 < slew < window:
                    raise MeasureError(f"{side.instances[0].cell} {phase.kind} at {corner.name}: no output edge"
                                       f" within its window (delay {delay:.3g} s, slew {slew:.3g} s)")
                out = phase.kind if cycle.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[phase.kind]
                entry[f"{out}_delay"] = delay * 1e12
                entry[f"{out}_slew"] = slew * 1e12
        supply = -vdd * sum(charges)
        entry["supply"] = supply * 1e15
        entry["energy"] = None if conditions.fanout else (supply - conditions.load * vdd ** 2) * 1e15
        figures["cycles"][cycle.label] = entry
    for pin in side.inputs:
        edges = [abs(values[f"{tag}{index}c{pin.lower()}"]) / vdd * 1e15
                 for index, phase in enumerate(phases) if pin in phase.moved]
        if edges:
            figures["capacitance"][pin] = mean(edges)
    figures["leakage"], figures["states"] = leakage(side, values, layout, vdd)
    return figures


def leakage(side, values, layout, vdd):
    """Mean leakage in nW over the distinct states this side's inputs can set and hold, and their count."""
    tag = side.tag
    by_state = {}
    for number, state in enumerate(layout["states"]):
        key = tuple(state[pin] for pin in side.inputs)
        by_state.setdefault(key, []).append(values[f"{tag}leak{number}"])
    for number, (state, level) in enumerate(layout["held"]):
        found = values[f"{tag}level{number}"]
        if abs(found - level * vdd) > HELD * vdd:
            raise MeasureError(f"{side.instances[0].cell}: state {state} does not hold its output at"
                               f" {level} ({found:.3g} V)")
        key = tuple(state[pin] for pin in side.inputs) + (level,)
        by_state.setdefault(key, []).append(values[f"{tag}held{number}"])
    if not by_state:
        raise MeasureError(f"{side.instances[0].cell}: no leakage state")
    return mean([mean(powers) for powers in by_state.values()]) * 1e9, len(by_state)


def mean(values):
    values = list(values)
    if not values:
        raise CompareError("the mean of nothing")
    return sum(values) / len(values)


def ratio(brick7, kit, floor=0.0):
    """brick7 / kit, or None where either figure is at or below the floor (noise)."""
    if brick7 is None or kit is None or abs(brick7) <= floor or abs(kit) <= floor:
        return None
    return brick7 / kit


def pair_job(pair, corner, folder, conditions):
    spec = cells.load(pair.cell, netlist(pair.cell))
    text, names, layout = deck(pair, spec, corner, conditions)
    values = spice.run(text, names, folder)
    brick7, kit = layout["sides"]
    return {"brick7": side_figures(brick7, values, layout, corner, conditions),
            "kit": side_figures(kit, values, layout, corner, conditions)}


def timed(function, *args):
    started = time.monotonic()
    value = function(*args)
    return time.monotonic() - started, value


def simulate(pairs, conditions, jobs, work=WORK, stream=sys.stdout):
    """{(corner, pair number): figures}, one ngspice process per pair and corner."""
    corners = run.corners()
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(timed, pair_job, pair, corner, work / corner.name / f"{number}_{pair.cell}",
                               conditions): (corner.name, number)
                   for corner in corners for number, pair in enumerate(pairs)}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                key = futures[future]
                seconds, results[key] = future.result()
                print(f"compare {key[0]} {done}/{len(futures)} {pairs[key[1]].cell} beside {pairs[key[1]].label}"
                      f" {seconds:.0f} s", file=stream, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [corner.name for corner in corners], results


# areas
def sizes(path):
    try:
        return {name: macro.size[0] * macro.size[1] for name, macro in read_lef_headers(path).items() if macro.size}
    except (OSError, ReadError) as error:
        raise CompareError(f"{path}: {error}") from None


def area(table, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise CompareError(f"no LEF SIZE for {', '.join(missing)}")
    return sum(table[name] for name in names)


# report
def rows(spec, results, corners, number, areas):
    """(figure, unit, {corner: (brick7, kit)}) of one pair, and its leakage state counts."""
    found = []
    first = results[corners[0], number]
    found.append(("area", "um2", {corner: areas for corner in corners}))
    found.append(("leakage", "nW", {corner: (results[corner, number]["brick7"]["leakage"],
                                             results[corner, number]["kit"]["leakage"]) for corner in corners}))
    for pin in spec.inputs:
        if pin in first["brick7"]["capacitance"] and pin in first["kit"]["capacitance"]:
            found.append((f"{pin} capacitance", "fF", {corner: tuple(results[corner, number][side]["capacitance"][pin]
                                                                      for side in ("brick7", "kit")) for corner in corners}))
    for label in first["brick7"]["cycles"]:
        for key, name, unit in (("rise_delay", "rise delay", "ps"), ("fall_delay", "fall delay", "ps"),
                                ("rise_slew", "rise slew", "ps"), ("fall_slew", "fall slew", "ps"),
                                ("energy", "energy", "fJ")):
            found.append(((f"{label}: " if label else "") + name, unit,
                          {corner: tuple(results[corner, number][side]["cycles"][label][key]
                                         for side in ("brick7", "kit")) for corner in corners}))
    return found


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def number_text(value):
    return "-" if value is None else f"{value:.4g}"


def report(conditions, pairs, physical, corners, results, brick7_sizes, kit_sizes):
    """The report as text, and the same figures as data."""
    limits = {corner.name: corner for corner in run.corners()}
    text = ["# generated by char/compare.py from the extracted netlists and the LEF of brick7 and sky130_fd_sc_hd",
            f"# both cells of a pair: every input a straight ramp from 0 to VDD in {conditions.ramp * 1e9:g} ns,"
            f" the output loaded by {conditions.load * 1e15:g} fF, own supply",
            "# corners: " + ", ".join(f"{name} ({limits[name].vdd:.2f} V, {limits[name].temp:g} C)" for name in corners)
            + "; models libs.tech/combined",
            "# delay 50 % to 50 %, slew 20 % to 80 % of the output; energy per cycle from the supply less the load's C*VDD^2",
            f"# leakage: DC supply power at gmin {spice.LEAKAGE_GMIN:g}, the mean over every state the cell can hold;"
            " capacitance: charge into the pin over VDD, the mean of its edges",
            f"# ratio brick7 / kit; noise where either leakage is {NOISE:g} nW or less"]
    data = {"corners": corners, "pairs": []}
    heading = f"{'figure':<34}" + "".join(f"{corner + ' brick7':>12}{'kit':>10}{'ratio':>8}" for corner in corners)
    for number, pair in enumerate(pairs):
        spec = cells.load(pair.cell, netlist(pair.cell))
        areas = (area(brick7_sizes, [pair.cell]), area(kit_sizes, [part.cell for part in pair.kit]))
        found = rows(spec, results, corners, number, areas)
        states = results[corners[0], number]
        text += ["", f"## {pair.cell.removeprefix(B7)} beside {pair.label}",
                 f"# leakage over {plural(states['brick7']['states'], 'state')} of brick7's cell and"
                 f" {plural(states['kit']['states'], 'state')} of the kit's"]
        edged = [arc for arc in spec.arcs if arc.related == spec.inputs[0] and arc.edge] if spec.inputs else []
        if edged:
            text.append(f"# {spec.inputs[0]} " + " and ".join(f"{arc.edge}s when {arc.when}" for arc in edged))
        text.append(heading)
        entry = {"cell": pair.cell, "kit": pair.label, "rows": []}
        for figure, unit, values in found:
            floor = NOISE if figure == "leakage" else 0.0
            line = f"{figure + ' ' + unit:<34}"
            row = {"figure": figure, "unit": unit, "values": {}}
            for corner in corners:
                brick7, kit = values[corner]
                share = ratio(brick7, kit, floor)
                line += f"{number_text(brick7):>12}{number_text(kit):>10}"
                line += f"{'noise' if share is None else f'{share:.3f}':>8}"
                row["values"][corner] = [brick7, kit, share]
            text.append(line.rstrip())
            entry["rows"].append(row)
        data["pairs"].append(entry)
    text += ["", "## physical cells, area from LEF SIZE", f"{'brick7 cell':<20}{'kit cell':<36}{'brick7':>10}{'kit':>10}{'ratio':>8}"]
    for cell, kit in physical:
        brick7, other = area(brick7_sizes, [cell]), area(kit_sizes, [kit])
        text.append(f"{cell:<20}{kit:<36}{brick7:>10.4g}{other:>10.4g}{brick7 / other:>8.3f}")
        data["pairs"].append({"cell": cell, "kit": kit.removeprefix(HD),
                              "rows": [{"figure": "area", "unit": "um2", "values": {
                                  corner: [brick7, other, brick7 / other] for corner in corners}}]})
    return "\n".join(text) + "\n", data


def brick7_lef_sizes():
    table = {}
    for lef in sorted((ROOT / "lef").glob("brick7__*.lef")):
        table.update(sizes(lef))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=workers.count, default=workers.cores(), metavar="N",
                        help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--write", action="store_true", help="rewrite reports/kit_comparison.txt")
    args = parser.parse_args(argv)
    started = time.perf_counter()
    try:
        conditions, pairs, physical = read_pairs()
        corners, results = simulate(pairs, conditions, args.jobs)
        text, data = report(conditions, pairs, physical, corners, results, brick7_lef_sizes(), sizes(HD_LEF))
    except (CompareError, MeasureError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    FIGURES.parent.mkdir(parents=True, exist_ok=True)
    FIGURES.write_text(json.dumps(data, indent=1) + "\n")
    print(f"compare: {len(pairs)} pairs at {len(corners)} corners on {args.jobs} workers,"
          f" {time.perf_counter() - started:.1f} s", file=sys.stderr)
    return publish("compare", text, REPORT, args.write)


def publish(tool, text, report_path, write):
    """Write the report, or print the fresh text and fail when the committed report differs from it."""
    if write:
        report_path.write_text(text)
        print(f"wrote {report_path.relative_to(ROOT)}")
        return 0
    sys.stdout.write(text)
    if not report_path.is_file() or report_path.read_text() != text:
        print(f"{tool}: {report_path.relative_to(ROOT)} differs from this run; `make compare-report` rewrites it",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
