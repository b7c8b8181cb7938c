import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .measure import read

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
OPTIONS = "noinit method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
# ngspice's default gmin of 1e-12 reads the off state of an hvt inverter about 60 times high
LEAKAGE_GMIN = 1e-15

# thresholds of the Liberty files, as shares of the swing
DELAY = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
START = 0.05e-9


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str

    @property
    def library(self):
        return Path(self.lib).stem


def full_ramp(slew):
    """A straight ramp whose 20 % to 80 % time is the table's slew (slew_derate_from_library 1.0)."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window(slew, load, drive, settle=1e-9):
    """Time for one edge to settle, in s from a slew in s and a load in F: the cell's own part, three
    ramps, and 150 ns for each pF of load at a drive of 1, generous for the slowest point of the grid."""
    return settle + 3 * full_ramp(slew) + 150e-9 * (load / 1e-12) / drive


def header(title, corner, netlist):
    return [
        f"* {title}",
        f'.lib "{MODELS}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
    ]


def instance(spec, nodes):
    return f"xdut {' '.join(nodes[port] for port in spec.ports)} {spec.name}"


def supplies(spec, corner):
    """Port to node, with VPWR and VPB on one source and VGND and VNB on ground."""
    nodes = {}
    for port in spec.ports:
        upper = port.upper()
        if upper in ("VPWR", "VPB"):
            nodes[port] = "vpwr"
        elif upper in ("VGND", "VNB"):
            nodes[port] = "0"
        else:
            nodes[port] = port.lower()
    return nodes, [f"vpwr vpwr 0 {corner.vdd:g}"]


def arc_deck(spec, corner, netlist, arc, sides, slews, loads):
    """One arc over the whole grid (slews in ns, loads in pF): the related pin rises, and falls, at each point."""
    nodes, lines = supplies(spec, corner)
    vdd = corner.vdd
    related, pin = nodes[arc.related], nodes[arc.pin]
    lines = header(f"{spec.name} {arc.related} to {arc.pin} at {corner.name}", corner, netlist) + lines
    lines += [f"vrel {related} 0 pwl(0 0 1e-9 0 1.1e-9 {vdd:g} 3e-9 {vdd:g})"]
    state = spec.statetable is not None
    for side, level in sides.items():
        if state:
            # a state-holding cell starts with every input at the related pin's first level, which sets
            # its state, and only then moves the other inputs to the levels of the arc
            first = vdd if arc.edge == "fall" else 0
            lines.append(f"v{nodes[side]} {nodes[side]} 0 pwl(0 {first:g} {START:.6g} {first:g} "
                         f"{START + 1e-10:.6g} {vdd if level else 0:g})")
        else:
            lines.append(f"v{nodes[side]} {nodes[side]} 0 {vdd if level else 0:g}")
    lines += [instance(spec, nodes), f"cload {pin} 0 1f", ".control"]
    ready = START + (spec.settle if state else 0.0)

    out_rising_in, out_falling_in = ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")
    names = []
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            seconds, farads = slew * 1e-9, load * 1e-12
            sf = full_ramp(seconds)
            tw = window(seconds, farads, spec.drive, spec.settle)
            begin, end = ready, ready + tw
            tag = f"{row}_{column}"
            # each edge starts from the DC state before it, so inner nodes hold what leakage leaves them
            for edge_in, edge_out, low_high in (("rise", out_rising_in, (0, vdd)), ("fall", out_falling_in, (vdd, 0))):
                if arc.edge is not None and edge_in != arc.edge:
                    continue
                before, after = low_high
                ramp = [0, before, begin, before, begin + sf, after, end, after]
                key = f"{edge_out}_{tag}"
                low, high = (SLEW_LOW, SLEW_HIGH) if edge_out == "rise" else (SLEW_HIGH, SLEW_LOW)
                lines += [
                    f"alter @vrel[pwl] = [ {' '.join(f'{value:.6g}' for value in ramp)} ]", f"alter cload = {farads:.6g}",
                    f"tran {sf / 50:.4g} {end:.6g} 0 {tw / 400:.4g}",
                    f"meas tran d{key} trig v({related}) val={DELAY * vdd:.6g} {edge_in}=1 targ v({pin}) val={DELAY * vdd:.6g} {edge_out}=1",
                    f"meas tran t{key} trig v({pin}) val={low * vdd:.6g} {edge_out}=1 targ v({pin}) val={high * vdd:.6g} {edge_out}=1",
                    f"meas tran q{key} integ i(vpwr) from={begin:.6g} to={end:.6g}",
                    f"meas tran l{key} avg i(vpwr) from={end - 0.1 * tw:.6g} to={end:.6g}",
                    f"meas tran c{key} integ i(vrel) from={begin:.6g} to={end:.6g}",
                ]
                names += [f"{kind}{key}" for kind in "dtqlc"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def capacitance_deck(spec, corner, netlist, pin, slew, load):
    """Charge into an input with no arc, over a rise and a fall from DC, the other inputs low."""
    nodes, lines = supplies(spec, corner)
    vdd = corner.vdd
    lines = header(f"{spec.name} capacitance of {pin} at {corner.name}", corner, netlist) + lines
    lines += [f"vrel {nodes[pin]} 0 pwl(0 0 1e-9 0 1.1e-9 {vdd:g} 3e-9 {vdd:g})"]
    lines += [f"v{nodes[other]} {nodes[other]} 0 0" for other in spec.inputs if other != pin]
    lines += [instance(spec, nodes)] + [f"cload_{nodes[output]} {nodes[output]} 0 {load * 1e-12:.6g}" for output in spec.outputs]
    lines.append(".control")
    sf = full_ramp(slew * 1e-9)
    tw = window(slew * 1e-9, load * 1e-12, spec.drive, spec.settle)
    begin, end = START, START + tw
    names = []
    for edge, (before, after) in (("rise", (0, vdd)), ("fall", (vdd, 0))):
        ramp = [0, before, begin, before, begin + sf, after, end, after]
        lines += [f"alter @vrel[pwl] = [ {' '.join(f'{value:.6g}' for value in ramp)} ]",
                  f"tran {sf / 50:.4g} {end:.6g} 0 {tw / 400:.4g}",
                  f"meas tran charge_{edge} integ i(vrel) from={begin:.6g} to={end:.6g}"]
        names.append(f"charge_{edge}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def leakage_deck(spec, corner, netlist, states):
    """DC power from the supply in each input state."""
    nodes, lines = supplies(spec, corner)
    lines = header(f"{spec.name} leakage at {corner.name}", corner, netlist) + lines
    lines.append(f".option gmin={LEAKAGE_GMIN:g}")
    lines += [f"v{nodes[pin]} {nodes[pin]} 0 0" for pin in spec.inputs]
    lines += [instance(spec, nodes), ".control"]
    names = []
    for number, state in enumerate(states):
        for pin, level in state.items():
            lines.append(f"alter v{nodes[pin]} dc={corner.vdd if level else 0:g}")
        lines += ["op", f"let leak_{number} = -i(vpwr) * {corner.vdd:g}", f"print leak_{number}"]
        names.append(f"leak_{number}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run(deck, names, folder, text=False):
    """One ngspice process on one thread, in a folder of its own; the named values, or MeasureError,
    and ngspice's output as well when text is true."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    values = read(done.stdout, [name.lower() for name in names])
    return (values, done.stdout) if text else values
