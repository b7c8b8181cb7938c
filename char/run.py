import argparse
import collections
import dataclasses
import itertools
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import cells, liberty, sequential, spice, workers
from .measure import MeasureError, monotonic_in_load, settled

ROOT = cells.ROOT
LIMITS = ROOT / "signoff" / "brick7.limits.toml"

# index_1 in ns (20 % to 80 %), index_2 in pF for a drive of 1
SLEWS = [0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0]
LOADS = [0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032]
CAPACITANCE_POINT = (2, 3)
GENERATOR = "char/run.py from the extracted netlists"


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return [spice.Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry["lib"][0])
            for entry in data["corner"]]


def loads_of(spec):
    return [round(load * spec.drive, 6) for load in LOADS]


def sides_of(spec, arc):
    """Levels of the other inputs: those that arc.when names, and otherwise low."""
    levels = {pin: 0 for pin in spec.inputs if pin != arc.related}
    if arc.when:
        for term in arc.when.replace(" ", "").split("&"):
            pin = term.lstrip("!")
            if pin not in levels:
                raise ValueError(f"{spec.name}: when {arc.when} names {pin}, which is no other input")
            levels[pin] = 0 if term.startswith("!") else 1
    return levels


def states_of(spec):
    """Input states; of a state-holding cell, only those whose output the inputs decide."""
    for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
        state = dict(zip(spec.inputs, levels))
        if spec.statetable is None or decided(spec.statetable, state):
            yield state


def decided(statetable, state):
    """Whether a statetable row for these input levels gives L or H rather than holding (N)."""
    names = statetable["inputs"].split()
    for row in statetable["table"].split(","):
        inputs, _, following = (part.split() for part in row.split(":"))
        if all(level == "-" or (level == "H") == bool(state[name]) for name, level in zip(names, inputs)):
            return following[0] in ("L", "H")
    raise ValueError(f"statetable has no row for {state}")


def when_of(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def arc_job(name, corner, number, folder):
    spec = cells.load(name, netlist(name))
    arc = spec.arcs[number]
    if spec.ff is not None:
        deck, names = sequential.clocked_deck(spec, corner, netlist(name), spec.ff, arc, SLEWS, loads_of(spec))
    else:
        deck, names = spice.arc_deck(spec, corner, netlist(name), arc, sides_of(spec, arc), SLEWS, loads_of(spec))
    return spice.run(deck, names, folder)


def constraint_job(name, corner, folder):
    spec = cells.load(name, netlist(name))
    return sequential.constraints(spec, corner, netlist(name), spec.ff, folder)[0]


def capacitance_job(name, corner, pin, folder):
    spec = cells.load(name, netlist(name))
    row, column = CAPACITANCE_POINT
    deck, names = spice.capacitance_deck(spec, corner, netlist(name), pin, SLEWS[row], loads_of(spec)[column])
    values = spice.run(deck, names, folder)
    return tuple(abs(values[f"charge_{edge}"]) / corner.vdd * 1e12 for edge in ("rise", "fall"))


def leakage_job(name, corner, folder):
    spec = cells.load(name, netlist(name))
    if spec.ff is not None:
        states = list(sequential.states_of(spec, spec.ff))
        deck, names = sequential.leakage_deck(spec, corner, netlist(name), spec.ff, states)
        values = spice.run(deck, names, folder)
        return [(sequential.when_of(spec, state), values[f"leak_{number}"] * 1e9) for number, state in enumerate(states)]
    states = list(states_of(spec))
    deck, names = spice.leakage_deck(spec, corner, netlist(name), states)
    values = spice.run(deck, names, folder)
    return [(when_of(state), values[f"leak_{number}"] * 1e9) for number, state in enumerate(states)]


def netlist(name):
    return ROOT / "build" / "extracted" / f"{name}.spice"


def tables(spec, corner, arc, values):
    """Delay, transition and energy tables of one arc, in ns, pF and pJ."""
    vdd, loads = corner.vdd, loads_of(spec)

    def grid(kind, edge, scale=1e9):
        return [[values[f"{kind}{edge}_{row}_{column}"] * scale for column in range(len(loads))]
                for row in range(len(SLEWS))]

    def energy(edge):
        rows = []
        for row, slew in enumerate(SLEWS):
            entries = []
            for column, load in enumerate(loads):
                key = f"{edge}_{row}_{column}"
                span = spice.window(slew * 1e-9, load * 1e-12, spec.drive, spec.settle)
                settled([values[f"q{other}_{row}_{column}"] for other in output_edges(arc)], values[f"l{key}"], span,
                        f"{label}: {edge}_power at slew {row}, load {column}")
                supplied = -vdd * (values[f"q{key}"] - values[f"l{key}"] * span)
                # the supply charges the load on a rising output; that CV2 is the load's, not the cell's
                if edge == "rise":
                    supplied -= load * 1e-12 * vdd ** 2
                entries.append(supplied * 1e12)
            rows.append(entries)
        return rows

    label = f"{spec.name} {arc.related} to {arc.pin} at {corner.name}"
    made = {}
    for edge in output_edges(arc):
        made[f"cell_{edge}"] = monotonic_in_load(grid("d", edge), f"{label}: cell_{edge}")
        made[f"{edge}_transition"] = monotonic_in_load(grid("t", edge), f"{label}: {edge}_transition")
        made[f"{edge}_power"] = energy(edge)
    return liberty.Timing(arc.related, arc.sense, **{key: liberty.Table(SLEWS, loads, value) for key, value in made.items()},
                          when=arc.when, type=arc.type)


def output_edges(arc):
    """The output edges an arc is measured for: both, or the one its input edge makes."""
    inputs = [arc.edge] if arc.edge else ["rise", "fall"]
    flip = {"rise": "fall", "fall": "rise"}
    return [flip[edge] if arc.sense == "negative_unate" else edge for edge in inputs]


def capacitance(spec, corner, arc, values):
    """Charge over swing into the related pin, for its rising and its falling edge, in pF; None for an
    edge the arc does not measure."""
    row, column = CAPACITANCE_POINT
    found = []
    for edge in ("rise", "fall"):
        out = edge if arc.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
        key = f"c{out}_{row}_{column}"
        found.append(abs(values[key]) / corner.vdd * 1e12 if key in values else None)
    return tuple(found)


def area_of(name):
    size = ROOT / "build" / "lef" / f"{name}.lef"
    for line in size.read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            return round(float(words[1]) * float(words[3]), 6)
    raise ValueError(f"{size}: no SIZE")


def timed(function, *args):
    # time.monotonic is one clock for every process on Linux, so the parent can compare the workers' readings
    started = time.monotonic()
    value = function(*args)
    return started, time.monotonic(), value


class Progress:
    """A line for each cell and corner as its last job finishes: the count so far, and the wall time
    from its first job's start to its last job's end."""

    def __init__(self, keys, stream):
        self.left = collections.Counter(key[:2] for key in keys)
        self.total = len(self.left)
        self.spans = {}
        self.count = 0
        self.stream = stream

    def finished(self, key, started, ended):
        group = key[:2]
        if self.left[group] < 1:
            raise ValueError(f"job {key} was not expected, or finished twice")
        first, last = self.spans.get(group, (started, ended))
        self.spans[group] = (min(first, started), max(last, ended))
        self.left[group] -= 1
        if self.left[group] == 0:
            self.count += 1
            corner, name = group
            first, last = self.spans[group]
            print(f"char {corner} {self.count}/{self.total} {name} {last - first:.0f} s", file=self.stream, flush=True)


def collect(jobs, progress):
    """Results by key as the jobs finish; a failure cancels the jobs that have not started."""
    keys = {future: key for key, future in jobs.items()}
    results = {}
    try:
        for future in as_completed(keys):
            started, ended, results[keys[future]] = future.result()
            progress.finished(keys[future], started, ended)
    except BaseException:
        for future in keys:
            future.cancel()
        raise
    return results


def characterise(names, work, processes):
    jobs = {}
    with ProcessPoolExecutor(max_workers=processes) as pool:
        for corner in corners():
            for name in names:
                spec = cells.load(name, netlist(name) if (netlist(name)).exists() else None)
                if spec.kind != "logic":
                    continue
                if not netlist(name).exists():
                    raise FileNotFoundError(f"{netlist(name)}: run signoff extract first")
                for number in range(len(spec.arcs)):
                    folder = work / corner.name / name / f"arc{number}"
                    jobs[corner.name, name, number] = pool.submit(timed, arc_job, name, corner, number, folder)
                jobs[corner.name, name, "leakage"] = pool.submit(timed, leakage_job, name, corner,
                                                                 work / corner.name / name / "leakage")
                if spec.constraints:
                    jobs[corner.name, name, "constraints"] = pool.submit(timed, constraint_job, name, corner,
                                                                         work / corner.name / name / "constraints")
                # a flip-flop's arcs start from a stored level, so every input's capacitance has a deck of its own
                related = {arc.related for arc in spec.arcs} if spec.ff is None else set()
                for pin in spec.inputs:
                    if pin not in related:
                        folder = work / corner.name / name / f"capacitance_{pin}"
                        jobs[corner.name, name, pin] = pool.submit(timed, capacitance_job, name, corner, pin, folder)
        results = collect(jobs, Progress(jobs, sys.stdout))

    written = []
    for corner in corners():
        library = []
        for name in names:
            spec = cells.load(name, netlist(name) if netlist(name).exists() else None)
            cell = liberty.Cell(name, area_of(name), physical=spec.kind != "logic")
            if spec.kind == "logic":
                cell.leakage = results[corner.name, name, "leakage"]
                pins = {pin: liberty.Pin(pin, "input") for pin in spec.inputs}
                pins |= {pin: liberty.Pin(pin, "output", function=spec.function.get(pin),
                                          max_capacitance=loads_of(spec)[-1]) for pin in spec.outputs}
                cell.statetable = spec.statetable
                cell.ff = spec.ff
                if spec.ff is not None:
                    pins[spec.ff["clocked_on"]].clock = True
                    found = results[corner.name, name, "constraints"]
                    for pin, related in spec.constraints:
                        for kind in ("setup", "hold"):
                            pins[pin].constraints.append(liberty.Constraint(
                                related, f"{kind}_rising",
                                *(liberty.Table(sequential.CONSTRAINT_SLEWS, sequential.CONSTRAINT_SLEWS, found[kind, edge])
                                  for edge in ("rise", "fall"))))
                measured = {}
                for number, arc in enumerate(spec.arcs):
                    values = results[corner.name, name, number]
                    timing = tables(spec, corner, arc, values)
                    pins[arc.pin].timing.append(timing)
                    # the arc a tool takes when no state is known: the slowest code's tables again, without when
                    if arc.default:
                        pins[arc.pin].timing.append(dataclasses.replace(timing, when=None))
                    if spec.ff is None:
                        measured.setdefault(arc.related, []).append(capacitance(spec, corner, arc, values))
                for pin in spec.inputs:
                    if pin not in measured:
                        measured[pin] = [results[corner.name, name, pin]]
                for pin, pairs in measured.items():
                    rising = max(pair[0] for pair in pairs if pair[0] is not None)
                    falling = max(pair[1] for pair in pairs if pair[1] is not None)
                    pins[pin].rise_capacitance, pins[pin].fall_capacitance = rising, falling
                    pins[pin].capacitance = (rising + falling) / 2
                cell.pins = list(pins.values())
            library.append(cell)
        written.append(liberty.write(ROOT / "build" / "lib" / Path(corner.lib).name, corner.library, corner, library,
                                     GENERATOR))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.run", description="NLDM Liberty of brick7 cells at every corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--jobs", type=workers.count, default=workers.cores(), metavar="N",
                        help="ngspice runs at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    start = time.perf_counter()
    try:
        written = characterise(args.cells, args.work, args.jobs)
    except (MeasureError, ValueError, FileNotFoundError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"char: wrote {path.relative_to(ROOT)}")
    print(f"char: {len(args.cells)} cells at {len(corners())} corners on {args.jobs} workers, "
          f"{time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
