"""A reader for the parts of a Liberty file the kit comparison and the datasheet use.

It reads groups, simple attributes (name : value ;) and complex attributes
(name (values) ;), as the Liberty reference manual defines them. A character it
does not know, a group left open or a table whose size does not match its
indices raises LibertyError, never a default value.
"""

import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?P<string>(?:[^"\\]|\\.)*)"|(?P<word>[A-Za-z0-9_.+\-!&|\[\]\'^*]+)|(?P<mark>[(){}:;,])|(?P<bad>.)', re.S)

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attrs: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def named(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.args == [name]]
        if len(found) != 1:
            raise LibertyError(f"line {self.line}: {self.kind} {self.args} has {len(found)} {kind} groups named {name}")
        return found[0]

    def number(self, name):
        if name not in self.attrs:
            raise LibertyError(f"line {self.line}: {self.kind} {self.args} has no {name}")
        try:
            return float(self.attrs[name])
        except ValueError:
            raise LibertyError(f"line {self.line}: {name} is not a number: {self.attrs[name]}") from None


def _tokens(text, path):
    line = 1
    for match in TOKEN.finditer(text):
        if match.group("bad") is not None:
            raise LibertyError(f"{path}:{line}: unexpected character {match.group('bad')!r}")
        for kind in ("string", "word", "mark"):
            value = match.group(kind)
            if value is not None:
                yield kind, value, line
                break
        line += match.group(0).count("\n")


def parse(text, path="<text>"):
    """The top group of a Liberty text."""
    tokens = list(_tokens(text, path))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{path}: the file ends inside a statement")
        kind, value, line = tokens[position]
        if expected is not None and not (kind == "mark" and value == expected):
            raise LibertyError(f"{path}:{line}: expected {expected!r}, found {value!r}")
        position += 1
        return kind, value, line

    def statement(parent):
        kind, name, line = take()
        if kind == "mark":
            raise LibertyError(f"{path}:{line}: unexpected {name!r} where a statement starts")
        kind, mark, _ = take()
        if kind != "mark":
            raise LibertyError(f"{path}:{line}: garbled statement after {name!r}")
        if mark == ":":
            words = []
            while True:
                kind, value, _ = take()
                if kind == "mark" and value == ";":
                    break
                if kind == "mark" and value in "{}":
                    raise LibertyError(f"{path}:{line}: attribute {name} has no ';'")
                words.append(value)
            if len(words) != 1:
                raise LibertyError(f"{path}:{line}: attribute {name} has {len(words)} values")
            parent.attrs[name] = words[0]
            return
        if mark != "(":
            raise LibertyError(f"{path}:{line}: garbled statement after {name!r}")
        args = []
        while True:
            kind, value, _ = take()
            if kind == "mark" and value == ")":
                break
            if kind == "mark" and value == ",":
                continue
            if kind == "mark":
                raise LibertyError(f"{path}:{line}: unexpected {value!r} in the arguments of {name}")
            args.append(value)
        kind, mark, _ = take()
        if mark == "{":
            group = Group(name, args, line)
            while True:
                if position >= len(tokens):
                    raise LibertyError(f"{path}:{line}: group {name} {args} is not closed")
                if tokens[position][:2] == ("mark", "}"):
                    break
                statement(group)
            take("}")
            parent.groups.append(group)
        elif mark == ";":
            parent.complex.setdefault(name, []).append(args)
        else:
            raise LibertyError(f"{path}:{line}: expected ';' or '{{' after {name} (...)")

    top = Group("file", [], 0)
    while position < len(tokens):
        statement(top)
    libraries = top.all("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise LibertyError(f"{path}: a Liberty file holds one library group")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    library = parse(path.read_text(), path)
    for unit, wanted in UNITS.items():
        if library.attrs.get(unit) != wanted:
            raise LibertyError(f"{path}: {unit} is {library.attrs.get(unit)!r}, the comparison reads {wanted!r}")
    load = library.complex.get("capacitive_load_unit")
    if not load or len(load[0]) != 2 or float(load[0][0]) != 1.0 or load[0][1].lower() != "pf":
        raise LibertyError(f"{path}: capacitive_load_unit is {load}, the comparison reads (1, pf)")
    return library


def _floats(text, where):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: garbled number list {text!r}") from None


@dataclass
class Table:
    """A lookup table over input transition (index_1, ns) and output load (index_2, pF).

    A table of an input pin's energy has no index_2 and one row of values."""

    index_1: list
    index_2: list | None
    values: list

    def at(self, slew, load=None):
        """Linear or bilinear interpolation; a point outside the table raises, never extrapolates."""
        axes = [(slew, self.index_1, "transition")]
        if self.index_2 is not None:
            axes.append((load, self.index_2, "load"))
        for value, index, what in axes:
            if value is None or not index[0] <= value <= index[-1]:
                raise LibertyError(f"{what} {value} lies outside the table's {index[0]} to {index[-1]}")
        row = min(max(bisect_right(self.index_1, slew) - 1, 0), len(self.index_1) - 2)
        if self.index_2 is None:
            x0, x1 = self.index_1[row:row + 2]
            u = (slew - x0) / (x1 - x0)
            return (1 - u) * self.values[0][row] + u * self.values[0][row + 1]
        column = min(max(bisect_right(self.index_2, load) - 1, 0), len(self.index_2) - 2)
        x0, x1 = self.index_1[row:row + 2]
        y0, y1 = self.index_2[column:column + 2]
        u, v = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
        q = self.values
        return ((1 - u) * (1 - v) * q[row][column] + u * (1 - v) * q[row + 1][column]
                + (1 - u) * v * q[row][column + 1] + u * v * q[row + 1][column + 1])


def table(library, group):
    """The Table of a timing or power table group, indices from the group or else its template."""
    where = f"line {group.line} {group.kind}"
    templates = [t for t in library.groups if t.kind in ("lu_table_template", "power_lut_template")
                 and t.args == group.args]
    if len(templates) != 1:
        raise LibertyError(f"{where}: {len(templates)} templates named {group.args}")
    template = templates[0]
    indices = {}
    for name in ("index_1", "index_2"):
        source = group.complex.get(name) or template.complex.get(name)
        if source is None:
            continue
        indices[name] = _floats(source[0][0], where)
    if "index_1" not in indices or ("index_2" in indices) != ("variable_2" in template.attrs):
        raise LibertyError(f"{where}: the indices do not match the variables of template {group.args}")
    rows = [_floats(row, where) for row in group.complex.get("values", [[]])[0]]
    columns = indices.get("index_2")
    if columns is None:
        if len(rows) != 1 or len(rows[0]) != len(indices["index_1"]) or len(rows[0]) < 2:
            raise LibertyError(f"{where}: the values do not match index_1")
    elif (len(rows) != len(indices["index_1"]) or any(len(row) != len(columns) for row in rows)
          or len(rows) < 2 or len(columns) < 2):
        raise LibertyError(f"{where}: the values do not match index_1 and index_2")
    return Table(indices["index_1"], columns, rows)
