import argparse
import re
import sys
from pathlib import Path

from .cells import ROOT
from .run import corners

TARGET_SLEW = 0.1      # ns
TARGET_LOADS = 4       # inputs of brick7__inv_1
REFERENCE = "brick7__inv_1"


class LibertyError(Exception):
    pass


def _block(text, start):
    """Text between the brace that follows start and its match."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise LibertyError("unbalanced braces")


def _numbers(text, what):
    try:
        return [float(value) for value in re.sub(r'[\\"\s]', " ", text).replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what}: not a list of numbers") from None


def _table(block, kind, needed=True):
    match = re.search(rf"\b{kind}\s*\(", block)
    if not match:
        if not needed:
            return None
        raise LibertyError(f"no {kind} table")
    body = _block(block, match.start())
    indexes = [_numbers(found, f"{kind} index") for found in re.findall(r'index_\d\s*\(\s*"([^"]*)"', body)]
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if len(indexes) != 2 or not values:
        raise LibertyError(f"{kind}: needs index_1, index_2 and values")
    flat = _numbers(values.group(1), f"{kind} values")
    if len(flat) != len(indexes[0]) * len(indexes[1]):
        raise LibertyError(f"{kind}: {len(flat)} values for a {len(indexes[0])} by {len(indexes[1])} table")
    rows = [flat[row * len(indexes[1]):(row + 1) * len(indexes[1])] for row in range(len(indexes[0]))]
    return indexes[0], indexes[1], rows


def read_cells(text):
    """{cell: {"capacitance": {pin: pF}, "arcs": [(pin, related, when, cell_rise, cell_fall, type)],
    "constraints": [(pin, related, type, rise_constraint, fall_constraint)]}} of a Liberty file."""
    found = {}
    for match in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', text):
        body = _block(text, match.start())
        cell = {"capacitance": {}, "arcs": [], "constraints": []}
        for pin_match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', body):
            pin_body = _block(body, pin_match.start())
            capacitance = re.search(r"^\s*capacitance\s*:\s*([^;]+);", pin_body, re.M)
            if capacitance:
                cell["capacitance"][pin_match.group(1)] = _numbers(capacitance.group(1), "capacitance")[0]
            for timing in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
                timing_body = _block(pin_body, timing.start())
                related = re.search(r'related_pin\s*:\s*"(\w+)"', timing_body)
                if not related:
                    raise LibertyError(f"{match.group(1)} pin {pin_match.group(1)}: timing without related_pin")
                when = re.search(r'\bwhen\s*:\s*"([^"]+)"', timing_body)
                kind = re.search(r'timing_type\s*:\s*"?(\w+)"?', timing_body)
                kind = kind.group(1) if kind else "combinational"
                if kind in ("setup_rising", "hold_rising"):
                    rise, fall = _table(timing_body, "rise_constraint"), _table(timing_body, "fall_constraint")
                    cell["constraints"].append((pin_match.group(1), related.group(1), kind, rise, fall))
                    continue
                rise, fall = _table(timing_body, "cell_rise", False), _table(timing_body, "cell_fall", False)
                if rise is None and fall is None:
                    raise LibertyError(f"{match.group(1)} pin {pin_match.group(1)}: timing without cell_rise or cell_fall")
                cell["arcs"].append((pin_match.group(1), related.group(1), when.group(1) if when else None, rise, fall, kind))
        found[match.group(1)] = cell
    if not found:
        raise LibertyError("no cell")
    return found


def nearest(index, value):
    return min(range(len(index)), key=lambda position: (abs(index[position] - value), position))


def condition(when):
    """A Liberty when as a Verilog condition."""
    terms = []
    for term in when.replace(" ", "").split("&"):
        terms.append(f"{term[1:]} == 1'b0" if term.startswith("!") else f"{term} == 1'b1")
    return " && ".join(terms)


def specify(cell, load):
    lines = []
    for pin, related, when, rise, fall, kind in cell["arcs"]:
        # an arc of one edge gives that edge's delay to both
        rise, fall = rise or fall, fall or rise
        row, column = nearest(rise[0], TARGET_SLEW), nearest(rise[1], load)
        delays = f"({rise[2][row][column]:.4f}, {fall[2][row][column]:.4f})"
        if kind == "rising_edge":
            data = next((constrained for constrained, clock, *_ in cell["constraints"] if clock == related), None)
            if data is None:
                raise LibertyError(f"{related} to {pin}: an edge arc needs the setup of its data pin")
            path = f"(posedge {related} => ({pin} +: {data})) = {delays};"
        elif kind == "combinational":
            path = f"({related} => {pin}) = {delays};"
        else:
            raise LibertyError(f"{related} to {pin}: no Verilog for timing_type {kind}")
        lines.append(f"        if ({condition(when)}) {path}" if when else f"        {path}")
    lines += setuphold(cell)
    return lines


def setuphold(cell):
    """One $setuphold for each data pin and clock: the larger of the two data edges' constraints, each
    at the entry nearest the target transition on both axes."""
    limits = {}
    for pin, related, kind, rise, fall in cell["constraints"]:
        row, column = nearest(rise[0], TARGET_SLEW), nearest(rise[1], TARGET_SLEW)
        limits.setdefault((pin, related), {})[kind] = max(rise[2][row][column], fall[2][row][column])
    lines = []
    for (pin, related), found in limits.items():
        if set(found) != {"setup_rising", "hold_rising"}:
            raise LibertyError(f"{pin} against {related}: needs both setup_rising and hold_rising")
        lines.append(f"        $setuphold(posedge {related}, {pin}, {found['setup_rising']:.4f}, {found['hold_rising']:.4f});")
    return lines


def model(name, function, cells, library):
    source = function.read_text()
    header = f"// generated by char/verilog.py from cells/{name}/function.v and {library}\n`timescale 1ns / 1ps\n\n"
    cell = cells.get(name)
    if cell is None:
        raise LibertyError(f"{library} has no cell {name}")
    if not cell["arcs"]:
        return header + source
    load = TARGET_LOADS * cells[REFERENCE]["capacitance"]["A"]
    block = ["", "    specify"] + specify(cell, load) + ["    endspecify"]
    body, end = source.rsplit("endmodule", 1)
    return header + body.rstrip("\n") + "\n" + "\n".join(block) + "\nendmodule" + end


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.verilog", description="Verilog models with specify delays")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "verilog")
    args = parser.parse_args(argv)
    typical = next(corner for corner in corners() if corner.process == "tt")
    library = ROOT / "build" / "lib" / Path(typical.lib).name
    try:
        cells = read_cells(library.read_text())
        args.out.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            text = model(name, ROOT / "cells" / name / "function.v", cells, f"build/lib/{library.name}")
            (args.out / f"{name}.v").write_text(text)
    except (OSError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
