import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "rising_edge")


@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    when: str | None = None
    default: bool = False
    edge: str | None = None     # "rise" or "fall": the one input edge of the arc, for a state-holding cell
    type: str = "combinational"


@dataclass
class CellSpec:
    name: str
    kind: str
    ports: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    function: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    drive: int = 1
    settle: float = 1e-9
    statetable: dict | None = None
    ff: dict | None = None
    constraints: list = field(default_factory=list)


def subckt_ports(path, name):
    """Port order of a .subckt line, continuation lines included."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)$((?:\n\+.*$)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{path}: no .subckt {name}")
    words = (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()
    return [word for word in words if "=" not in word]


def load(name, netlist=None):
    folder = ROOT / "cells" / name
    path = folder / "cell.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    ports = subckt_ports(netlist or folder / f"{name}.spice", name)
    spec = CellSpec(name, data.get("kind", "logic"), ports, list(data.get("inputs", [])), list(data.get("outputs", [])),
                    dict(data.get("function", {})), drive=int(re.search(r"_(\d+)$", name).group(1)) if re.search(r"_(\d+)$", name) else 1)
    spec.settle = float(data.get("settle_ns", 1.0)) * 1e-9
    for entry in data.get("arc", []):
        if entry.get("sense") not in SENSES:
            raise ValueError(f"{path}: arc {entry.get('from')} to {entry.get('to')} needs a sense of {SENSES}")
        if entry.get("edge") not in (None, "rise", "fall"):
            raise ValueError(f"{path}: arc {entry.get('from')} to {entry.get('to')} has an edge of rise or fall")
        if entry.get("type", "combinational") not in TIMING_TYPES:
            raise ValueError(f"{path}: arc {entry.get('from')} to {entry.get('to')} needs a type of {TIMING_TYPES}")
        spec.arcs.append(Arc(entry["from"], entry["to"], entry["sense"], entry.get("when"), bool(entry.get("default")),
                             entry.get("edge"), entry.get("type", "combinational")))
    spec.statetable = data.get("statetable")
    spec.ff = data.get("ff")
    if spec.ff is not None:
        missing = [key for key in ("clocked_on", "next_state", "internal", "internal_negated", "state_nodes") if key not in spec.ff]
        if missing:
            raise ValueError(f"{path}: [ff] needs {', '.join(missing)}")
        for pin in (spec.ff["clocked_on"], spec.ff["next_state"]):
            if pin not in spec.inputs:
                raise ValueError(f"{path}: [ff] names {pin}, which is no input")
    for entry in data.get("constraint", []):
        if spec.ff is None or entry.get("related") != spec.ff["clocked_on"] or entry.get("pin") != spec.ff["next_state"]:
            raise ValueError(f"{path}: a constraint must be of [ff]'s next_state against its clocked_on")
        spec.constraints.append((entry["pin"], entry["related"]))
    for pin in spec.inputs + spec.outputs:
        if pin not in ports:
            raise ValueError(f"{path}: pin {pin} is not a port of {name}")
    return spec
