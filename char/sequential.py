import itertools
from dataclasses import dataclass

from . import spice
from .measure import MeasureError

# related (CLK) by constrained (D) transitions of the constraint tables, in ns
CONSTRAINT_SLEWS = [0.01, 0.12, 0.5]
# a constraint is the least D-to-CLK offset at which CLK to Q is at most this much over its delay at
# the interval's easy end, with Q ending at the right level
GROWTH = 0.1
# offsets searched, in ns, and the bisection steps over them
LOW, HIGH = -0.6, 1.0
STEPS = 10
# a fixed ramp for the edges that set the stored level before a measured edge, in s
SETTING_RAMP = 0.05e-9
SETTLE = 1e-9
LOAD = 0.004        # pF, on Q while constraints are searched


class SearchError(MeasureError):
    """A constraint search that cannot give a value."""


@dataclass(frozen=True)
class Trial:
    """One capture: which constraint, the D edge, the two slews (ns) and the offset (ns)."""

    kind: str       # "setup" or "hold"
    edge: str       # D's edge, "rise" or "fall"
    related: float
    constrained: float
    offset: float


def passes(delay, level_right, reference):
    return delay is not None and level_right and delay <= (1 + GROWTH) * reference


def search(measure, points, low=LOW, high=HIGH, steps=STEPS):
    """The least passing offset at each point, by bisection with a fixed count of steps.

    points are (kind, edge, related, constrained); measure(trials) gives (delay or None, whether Q
    ends at the right level) for each trial. The easy end (high) sets each point's reference delay and
    must pass, and the hard end (low) must fail, or the bounds do not bracket the edge."""
    if not low < high:
        raise SearchError(f"search interval {low} to {high} ns is empty")
    ends = measure([Trial(*point, high) for point in points] + [Trial(*point, low) for point in points])
    lows, highs, references = {}, {}, {}
    for number, point in enumerate(points):
        (easy_delay, easy_right), (hard_delay, hard_right) = ends[number], ends[number + len(points)]
        if easy_delay is None or not easy_right:
            raise SearchError(f"{point[0]} of D {point[1]} at slews {point[2]}, {point[3]} ns: "
                              f"the cell does not capture D even at {high} ns")
        references[point] = easy_delay
        if passes(hard_delay, hard_right, easy_delay):
            raise SearchError(f"{point[0]} of D {point[1]} at slews {point[2]}, {point[3]} ns: "
                              f"the cell already captures D at {low} ns, so {low} to {high} ns does not bracket the edge")
        lows[point], highs[point] = low, high

    for _ in range(steps):
        middles = {point: (lows[point] + highs[point]) / 2 for point in points}
        results = measure([Trial(*point, middles[point]) for point in points])
        for point, (delay, right) in zip(points, results):
            if passes(delay, right, references[point]):
                highs[point] = middles[point]
            else:
                lows[point] = middles[point]
    return {point: highs[point] for point in points}, references


def points_of():
    return [(kind, edge, related, constrained) for kind in ("setup", "hold") for edge in ("rise", "fall")
            for related in CONSTRAINT_SLEWS for constrained in CONSTRAINT_SLEWS]


def levels(trial):
    """(D before the measured edge, D after it, Q before, Q after) of a trial."""
    new = 1 if trial.edge == "rise" else 0
    if trial.kind == "setup":
        # D moves to the new level before CLK, which must store it
        return 1 - new, new, 1 - new, new
    # D moves after CLK, which must store the old level
    return 1 - new, new, new, 1 - new


def trial_times(trial):
    """(time of the measured CLK edge's start, D's start, the end of the run), in s."""
    clock_ramp = spice.full_ramp(trial.related * 1e-9)
    data_ramp = spice.full_ramp(trial.constrained * 1e-9)
    # both edges are placed by their 50 % points, and the earliest D edge starts after the stored level is set
    clock = spice.START + 2.5 * SETTLE + 2 * SETTING_RAMP + 0.1e-9 + (HIGH + max(CONSTRAINT_SLEWS) / 0.6) * 1e-9
    middle = clock + clock_ramp / 2
    offset = trial.offset * 1e-9
    data_middle = middle - offset if trial.kind == "setup" else middle + offset
    end = max(middle, data_middle + data_ramp / 2) + SETTLE + 3 * max(clock_ramp, data_ramp)
    return clock, data_middle - data_ramp / 2, end


def trial_lines(spec, corner, clock, data, output, trial, tag):
    """ngspice control lines of one trial: a clock edge that stores Q's first level, a clock fall, then
    D's edge and the measured CLK edge at the trial's offset."""
    vdd = corner.vdd
    before, after, first, _ = levels(trial)
    start, data_start, end = trial_times(trial)
    clock_ramp = spice.full_ramp(trial.related * 1e-9)
    data_ramp = spice.full_ramp(trial.constrained * 1e-9)
    setting = spice.START + SETTLE
    falling = setting + SETTLE
    clock_wave = [0, 0, setting, 0, setting + SETTING_RAMP, vdd, falling, vdd, falling + SETTING_RAMP, 0,
                  start, 0, start + clock_ramp, vdd, end, vdd]
    # D holds Q's first level until the clock has fallen, then takes the level the trial starts from
    held = falling + SETTING_RAMP + SETTLE / 2
    data_wave = [0, first * vdd, held, first * vdd, held + SETTING_RAMP, before * vdd,
                 data_start, before * vdd, data_start + data_ramp, after * vdd, end, after * vdd]
    if data_start <= held + SETTING_RAMP:
        raise SearchError(f"trial {trial}: D's edge at {data_start:.3g} s comes before the stored level is set")
    _, _, _, stored = levels(trial)
    edge_out = "rise" if stored else "fall"
    half = vdd / 2
    return [
        f"alter @v{clock}[pwl] = [ {' '.join(f'{value:.6g}' for value in clock_wave)} ]",
        f"alter @v{data}[pwl] = [ {' '.join(f'{value:.6g}' for value in data_wave)} ]",
        f"tran {min(clock_ramp, data_ramp) / 50:.4g} {end:.6g} 0 {(end - start) / 400:.4g}",
        f"meas tran d{tag} trig v({clock}) val={half:.6g} rise=2 targ v({output}) val={half:.6g} {edge_out}=1 td={start:.6g}",
        f"meas tran v{tag} avg v({output}) from={end - 0.1e-9:.6g} to={end:.6g}",
    ]


def trial_deck(spec, corner, netlist, clock_pin, data_pin, output_pin, trials):
    nodes, lines = spice.supplies(spec, corner)
    clock, data, output = nodes[clock_pin], nodes[data_pin], nodes[output_pin]
    lines = spice.header(f"{spec.name} constraint trials at {corner.name}", corner, netlist) + lines
    lines += [f"v{clock} {clock} 0 pwl(0 0 1e-9 0)", f"v{data} {data} 0 pwl(0 0 1e-9 0)"]
    lines += [f"v{nodes[pin]} {nodes[pin]} 0 0" for pin in spec.inputs if pin not in (clock_pin, data_pin)]
    lines += [spice.instance(spec, nodes), f"cload {output} 0 {LOAD * 1e-12:.6g}", ".control"]
    names = []
    for number, trial in enumerate(trials):
        lines += trial_lines(spec, corner, clock, data, output, trial, number)
        names.append(f"v{number}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def outcome(values, number, trial, vdd, text):
    """(delay in s or None, whether Q ends within 10 % of the level it should store)."""
    _, _, _, stored = levels(trial)
    final = values[f"v{number}"]
    right = final > 0.9 * vdd if stored else final < 0.1 * vdd
    delay = None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [f"d{number}", "="]:
            try:
                delay = float(words[2])
            except ValueError:
                raise MeasureError(f"measure d{number} is not a number: {line.strip()}") from None
    return delay, right


def run_trials(spec, corner, netlist, ff, trials, folder):
    """Each trial's (delay, right level), from one ngspice process. A delay ngspice cannot measure
    (Q never crosses half the swing after the edge) is None; a missing final level stops the run."""
    deck, names = trial_deck(spec, corner, netlist, ff["clocked_on"], ff["next_state"], spec.outputs[0], trials)
    values, text = spice.run(deck, names, folder, text=True)
    return [outcome(values, number, trial, corner.vdd, text) for number, trial in enumerate(trials)]


def constraints(spec, corner, netlist, ff, folder):
    """{(kind, edge): rows by related slew of columns by constrained slew, in ns} and the reference delays."""
    count = itertools.count()

    def measure(trials):
        return run_trials(spec, corner, netlist, ff, trials, folder / f"step{next(count)}")

    found, references = search(measure, points_of())
    tables = {}
    for (kind, edge, related, constrained), value in found.items():
        table = tables.setdefault((kind, edge), [[None] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS])
        table[CONSTRAINT_SLEWS.index(related)][CONSTRAINT_SLEWS.index(constrained)] = value
    return tables, references


def leakage_deck(spec, corner, netlist, ff, states):
    """DC power of one copy of the cell for each state, each on a supply of its own; the stored level
    is set by .nodeset on the nets that ff's state_nodes names."""
    vdd = corner.vdd
    lines = spice.header(f"{spec.name} leakage at {corner.name}", corner, netlist)
    lines.append(f".option gmin={spice.LEAKAGE_GMIN:g}")
    names = []
    for number, state in enumerate(states):
        nodes = {}
        for port in spec.ports:
            upper = port.upper()
            nodes[port] = (f"vpwr{number}" if upper in ("VPWR", "VPB") else "0" if upper in ("VGND", "VNB")
                           else f"{port.lower()}{number}")
        lines.append(f"vpwr{number} vpwr{number} 0 {vdd:g}")
        for pin in spec.inputs:
            lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {vdd if state[pin] else 0:g}")
        lines.append(f"x{number} {' '.join(nodes[port] for port in spec.ports)} {spec.name}")
        for net, level in ff["state_nodes"].items():
            high = state["IQ"] if level == ff["internal"] else 1 - state["IQ"]
            lines.append(f".nodeset v(x{number}.{net.lower()})={vdd if high else 0:g}")
        names.append(f"leak_{number}")
    lines += [".control", "op"]
    lines += [f"let leak_{number} = -i(vpwr{number}) * {vdd:g}\nprint leak_{number}" for number in range(len(states))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def states_of(spec, ff):
    """Every input level with either stored level, Q named for the stored level in when."""
    for levels_ in itertools.product((0, 1), repeat=len(spec.inputs) + 1):
        state = dict(zip(spec.inputs + ["IQ"], levels_))
        yield state


def when_of(spec, state):
    names = spec.inputs + [spec.outputs[0]]
    return "&".join(name if level else f"!{name}" for name, level in zip(names, state.values()))


def clocked_deck(spec, corner, netlist, ff, arc, slews, loads):
    """CLK to Q over the whole grid: at each point a setting edge stores the opposite level, D moves
    while CLK is high, and the measured CLK edge, of the point's slew, stores the new level."""
    nodes, lines = spice.supplies(spec, corner)
    vdd = corner.vdd
    clock, data, pin = nodes[ff["clocked_on"]], nodes[ff["next_state"]], nodes[arc.pin]
    lines = spice.header(f"{spec.name} {arc.related} to {arc.pin} at {corner.name}", corner, netlist) + lines
    lines += [f"vrel {clock} 0 pwl(0 0 1e-9 0)", f"v{data} {data} 0 pwl(0 0 1e-9 0)"]
    lines += [f"v{nodes[other]} {nodes[other]} 0 0" for other in spec.inputs if other not in (arc.related, ff["next_state"])]
    lines += [spice.instance(spec, nodes), f"cload {pin} 0 1f", ".control"]
    setting = spice.START + SETTLE
    falling = setting + SETTLE
    moved = setting + SETTLE / 2
    begin = falling + SETTING_RAMP + SETTLE
    names = []
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            seconds, farads = slew * 1e-9, load * 1e-12
            ramp = spice.full_ramp(seconds)
            span = spice.window(seconds, farads, spec.drive, spec.settle)
            end = begin + span
            tag = f"{row}_{column}"
            for edge_out, new in (("rise", 1), ("fall", 0)):
                clock_wave = [0, 0, setting, 0, setting + SETTING_RAMP, vdd, falling, vdd, falling + SETTING_RAMP, 0,
                              begin, 0, begin + ramp, vdd, end, vdd]
                data_wave = [0, (1 - new) * vdd, moved, (1 - new) * vdd, moved + SETTING_RAMP, new * vdd, end, new * vdd]
                key = f"{edge_out}_{tag}"
                low, high = (spice.SLEW_LOW, spice.SLEW_HIGH) if edge_out == "rise" else (spice.SLEW_HIGH, spice.SLEW_LOW)
                lines += [
                    f"alter @vrel[pwl] = [ {' '.join(f'{value:.6g}' for value in clock_wave)} ]",
                    f"alter @v{data}[pwl] = [ {' '.join(f'{value:.6g}' for value in data_wave)} ]",
                    f"alter cload = {farads:.6g}",
                    f"tran {ramp / 50:.4g} {end:.6g} 0 {span / 400:.4g}",
                    f"meas tran d{key} trig v({clock}) val={spice.DELAY * vdd:.6g} rise=2 targ v({pin}) "
                    f"val={spice.DELAY * vdd:.6g} {edge_out}=1 td={begin:.6g}",
                    f"meas tran t{key} trig v({pin}) val={low * vdd:.6g} {edge_out}=1 td={begin:.6g} "
                    f"targ v({pin}) val={high * vdd:.6g} {edge_out}=1 td={begin:.6g}",
                    f"meas tran q{key} integ i(vpwr) from={begin:.6g} to={end:.6g}",
                    f"meas tran l{key} avg i(vpwr) from={end - 0.1 * span:.6g} to={end:.6g}",
                    f"meas tran c{key} integ i(vrel) from={begin:.6g} to={end:.6g}",
                ]
                names += [f"{kind}{key}" for kind in "dtqlc"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names
