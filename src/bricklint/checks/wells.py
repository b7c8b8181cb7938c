from dataclasses import dataclass

import klayout.db as db

from . import finding, is_row_cell, missing_input, profile, size_dbu
from ..model import Result

# only nsdm and psdm exclude each other at an edge, because hvtp lies over psdm
IMPLANTS = ("nsdm", "psdm")


@dataclass
class Spec:
    """What one layer must show at a side edge, in dbu and in the edge's frame (u grows outwards)."""

    layer: str
    bands: list
    end: int
    depth: int
    limit: int
    rule: str
    others: dict
    rail: bool = False

    def inside(self, bottom, top):
        return any(low <= bottom and top <= high for low, high in self.bands)

    def outside(self, bottom, top):
        """The rule and the wording for this layer at the edge outside its own bands."""
        for name, bands in self.others.items():
            if any(low <= bottom and top <= high for low, high in bands):
                return f"wells.{self.layer} in {name} band", f"{self.layer} inside a {name} band"
        if self.rail:
            return f"wells.{self.layer} outside rails", f"{self.layer} off the rails"
        return f"wells.{self.layer} outside band", f"{self.layer} outside its bands"


def stacked(bands, rows, row):
    """Bands of one row repeated over a cell of several rows, every other row flipped as placed."""
    placed = []
    for index in range(rows):
        base = index * row
        for low, high in bands:
            placed.append((base + low, base + high) if index % 2 == 0 else (base + row - high, base + row - low))
    return merge(placed)


def specs(rules, cls, height):
    dbu = rules.to_dbu
    row = dbu(rules.height)
    rows = height // row if height >= row and height % row == 0 else 1
    if rows == 1:
        row = height

    overhang = dbu(rules.get("nwell.side_overhang"))
    nwell = stacked([(dbu(rules.get("nwell.bottom")), row + dbu(rules.get("nwell.top_overhang")))], rows, row)
    result = [Spec("nwell", nwell, overhang, overhang, -overhang, "wells.nwell overhang", {})]

    # an implant must hold its band for end_overhang into the cell, the half width that
    # keeps two abutted edges clear of nsdm.1, psdm.1 and hvtp.1
    depth = dbu(rules.get("implants.end_overhang"))
    layers = rules.profile_layers(cls)
    bands = {name: stacked([(dbu(low), dbu(high)) for low, high in rules.get(f"profile.{cls}.{name}")], rows, row)
             for name in layers}
    for name in layers:
        others = {other: bands[other] for other in IMPLANTS if other != name} if name in IMPLANTS else {}
        result.append(Spec(name, bands[name], 0, depth, -depth, f"wells.{name} edge", others))

    # rails run to the edge, and no other shape may touch it
    for name in rules.rail_layers:
        rail = dbu(rules.get(f"rails.{name}_width"))
        low = -(rail // 2)
        rails = stacked([(low, low + rail), (row + low, row + low + rail)], rows, row)
        result.append(Spec(name, rails, 0, dbu(rules.keepout(name)), -1, f"wells.{name} rail edge", {}, rail=True))
    return result


def merge(spans):
    merged = []
    for left, right in sorted(spans):
        if merged and left <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], right))
        else:
            merged.append((left, right))
    return merged


def slabs(region, cuts):
    """Horizontal slabs (bottom, top, spans) of a merged region, split at every vertex y and at the cuts."""
    pieces = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.is_box():
                pieces.append((box.bottom, box.top, box.left, box.right))
                continue
            bottom = [point.x for point in part.each_point() if point.y == box.bottom]
            top = [point.x for point in part.each_point() if point.y == box.top]
            # a sloped side counts only where it covers the whole slab
            left, right = max(min(bottom), min(top)), min(max(bottom), max(top))
            if left < right:
                pieces.append((box.bottom, box.top, left, right))
    pieces.sort()
    ys = sorted(set(cuts) | {piece[0] for piece in pieces} | {piece[1] for piece in pieces})

    result = []
    active = []
    index = 0
    for bottom, top in zip(ys, ys[1:]):
        active = [piece for piece in active if piece[1] > bottom]
        while index < len(pieces) and pieces[index][0] <= bottom:
            active.append(pieces[index])
            index += 1
        result.append((bottom, top, merge((piece[2], piece[3]) for piece in active)))
    return result


def towards(spans, side, width):
    if side == "left":
        return [(-right, -left) for left, right in reversed(spans)]
    return [(left - width, right - width) for left, right in spans]


def issues(spec, spans, bottom, top):
    """(rule, kind, value, wording) for one slab; kind tells how values of neighbouring slabs combine."""
    if spec.inside(bottom, top):
        edge = next((span for span in spans if span[0] < 0 <= span[1]), None)
        if edge is None:
            inner = max((span[1] for span in spans if span[1] < 0), default=None)
            yield spec.rule, "short", inner, None
            return

        # a separate piece further out is reported only when the piece at the edge ends right
        reach = edge[1] if edge[1] != spec.end else spans[-1][1]
        if reach != spec.end:
            yield spec.rule, "short" if reach < spec.end else "past", reach, None
        if -edge[0] < spec.depth:
            yield f"wells.{spec.layer} depth", "depth", -edge[0], None
    else:
        reach = max((span[1] for span in spans if span[1] > spec.limit), default=None)
        if reach is not None:
            rule, wording = spec.outside(bottom, top)
            yield rule, "outside", max(0, -reach), wording


def combine(kind, first, second):
    if kind == "past":
        return max(first, second)
    if first is None or second is None:
        return None
    return min(first, second)


def um(library, value):
    return round(library.um(value), 6)


def describe(library, spec, wording, side, kind, value, bottom, top):
    edge = f"the {side} edge"
    span = f"from y {um(library, bottom):g} to {um(library, top):g} um"
    layer = spec.layer
    if kind == "outside":
        if value == 0:
            return f"{wording} reaches {edge} {span}"
        return f"{wording} lies {um(library, value):g} um from {edge} {span}, {um(library, -spec.limit):g} um needed"
    if kind == "depth":
        return (f"{layer} holds only {um(library, value):g} um inside {edge} {span}, "
                f"{um(library, spec.depth):g} um needed")
    if value is None:
        return f"no {layer} at {edge} {span}"
    if value < 0:
        return f"{layer} stops {um(library, -value):g} um short of {edge} {span}"
    if spec.end:
        return f"{layer} overhang past {edge} is {um(library, value):g} um {span}, {um(library, spec.end):g} um needed"
    return f"{layer} runs {um(library, value):g} um past {edge} {span}"


def judge_edge(library, spec, rows, side, width):
    groups = []
    for bottom, top, spans in rows:
        for rule, kind, value, wording in issues(spec, towards(spans, side, width), bottom, top):
            group = next((group for group in groups if group[0] == rule and group[1] == kind
                          and group[4] == bottom), None)
            if group is None:
                groups.append([rule, kind, value, bottom, top, wording])
            else:
                group[2] = combine(kind, group[2], value)
                group[4] = top

    x = 0 if side == "left" else width
    reach = max(spec.end, spec.depth)
    findings = []
    for rule, kind, value, bottom, top, wording in groups:
        message = describe(library, spec, wording, side, kind, value, bottom, top)
        box = db.Box(x - reach, bottom, x + reach, top)
        measured = None if value is None else um(library, value)
        findings.append(finding(library, rule, spec.layer, x, (bottom + top) // 2, message, measured, box))
    return findings


def judge(library, cell):
    reason = missing_input(cell)
    if reason:
        return Result.failed_to_run(reason)
    if not is_row_cell(cell):
        return Result.failed_to_run(f"{cell.name} is no row cell (CLASS {cell.macro.cls}), so it has no edge profile")
    if cell.macro.size is None:
        return Result.failed_to_run(f"{cell.name} has no SIZE in {cell.macro.path}")
    cls = profile(cell)
    layers = ("nwell",) + library.rules.profile_layers(cls) + library.rules.rail_layers
    absent = [layer for layer in layers if cell.region(layer).is_empty()]
    if absent:
        return Result.failed_to_run(f"{cell.name} has no {' or '.join(absent)} shapes in {cell.gds_path}")

    width, height = size_dbu(library, cell)
    findings = []
    for spec in specs(library.rules, cls, height):
        cuts = {y for band in spec.bands for y in band}
        for bands in spec.others.values():
            cuts |= {y for band in bands for y in band}
        rows = slabs(cell.region(spec.layer), cuts)
        for side in ("left", "right"):
            findings += judge_edge(library, spec, rows, side, width)
    return Result.of(findings)


def run(library, cells):
    return {name: judge(library, library.cells[name]) for name in cells}
