import math
import time
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from . import finding, is_row_cell, missing_input
from ..model import Result

# rails merge across every seam, so their bands are left out of the judgement;
# the rail mcons sit inside the li1 rail and take the band of the narrower rail
RAIL_CUTS = {"mcon": ("li1", "met1")}

# elements of one NumPy comparison of end profiles
CHUNK = 1 << 21

# confirmed and proven spacings that differ by less than this many dbu are taken as equal
TOLERANCE = 1e-3

# further along an edge than any cell reaches, in grid steps
FAR = 1 << 40

# counts of the last run, see run(); also run.last_stats
last_stats = {}


@dataclass
class Setup:
    grid: int
    site: int
    height: int
    side: dict
    end: dict
    rails: tuple
    bands: dict


@dataclass
class Edge:
    """One cell edge seen from its seam: u runs into the cell and v along the edge, both in dbu."""

    cell: str
    side: str
    flipped: bool
    trans: db.Trans
    strips: dict = field(default_factory=dict)
    rail: str = ""


@dataclass
class Group:
    """Edges whose shapes on one layer are identical in their own frames; the first one stands for all."""

    members: list
    shapes: db.Region


@dataclass
class Profiles:
    """Nearest shape depth for every grid step along a set of edges, flattened, with a flag for exact geometry."""

    start: np.ndarray
    length: np.ndarray
    base: np.ndarray
    exact: np.ndarray
    flat: np.ndarray


def _setup(rules):
    to_dbu = rules.to_dbu
    return Setup(
        grid=to_dbu(rules.grid),
        site=to_dbu(rules.site_width),
        height=to_dbu(rules.height),
        side={layer: to_dbu(value) for layer, value in rules.get("keepout.side").items()},
        end={layer: to_dbu(value) for layer, value in rules.get("keepout.end").items()},
        rails=rules.rail_layers,
        bands=rail_bands(rules),
    )


def rail_bands(rules):
    bands = {layer: rules.to_dbu(rules.get(f"rails.{layer}_width")) for layer in rules.rail_layers}
    for cut, joined in RAIL_CUTS.items():
        if all(layer in bands for layer in joined):
            bands[cut] = min(bands[layer] for layer in joined)
    return bands


# cell frames

def _cell_box(library, setup, cell):
    """The cell's place in its rows: LEF width, and as many rows as its LEF height holds, at least one."""
    width, height = (library.to_dbu(value) for value in cell.macro.size)
    left = -library.to_dbu(cell.macro.origin[0])
    bottom = -library.to_dbu(cell.macro.origin[1])
    rows = max(1, round(height / setup.height))
    return db.Box(left, bottom, left + width, bottom + rows * setup.height)


def _rail_heights(setup, box):
    return range(box.bottom, box.top + 1, setup.height)


def _band(box, y, width, margin=0):
    half = width // 2
    return db.Box(box.left - margin, y - half, box.right + margin, y + width - half)


def _judged(setup, cell, box, layer):
    region = cell.region(layer)
    if layer not in setup.bands or region.is_empty():
        return region
    margin = max(box.left - region.bbox().left, region.bbox().right - box.right, 0) + 1
    bands = db.Region()
    for y in _rail_heights(setup, box):
        bands.insert(_band(box, y, setup.bands[layer], margin))
    return region - bands


def _rail_findings(library, setup, cell, box):
    """Each rail must cover its band where it meets a side edge, one grid step deep."""
    found = []
    for layer in setup.rails:
        width = setup.bands[layer]
        region = cell.region(layer)
        for y in _rail_heights(setup, box):
            band = _band(box, y, width)
            for start, edge in ((box.left, "left"), (box.right - setup.grid, "right")):
                gaps = db.Region(db.Box(start, band.bottom, start + setup.grid, band.top)) - region
                if gaps.is_empty():
                    continue
                gap = gaps.bbox()
                message = (f"the {layer} rail on y = {library.um(y):.3f} does not reach the {edge} edge at its "
                           f"width of {library.um(width):.3f}: y = {library.um(gap.bottom):.3f} to "
                           f"{library.um(gap.top):.3f} is open")
                x = box.left if edge == "left" else box.right
                found.append(finding(library, f"abutment.rail.{layer}", layer, x, gap.center().y, message, None, gap))
    return found


def _side_edges(name, box):
    return [Edge(name, "left", False, db.Trans(-box.left, -box.bottom)),
            Edge(name, "right", False, db.Trans(db.Trans.M90, box.right, -box.bottom))]


def _end_edges(name, box, rows=1):
    """Top and bottom edges, each with the rail it lies on: a cell of an even number of rows ends on its
    bottom rail at the top too, so the cell above it meets that edge unflipped."""
    top = "top" if rows % 2 else "bottom"
    return [Edge(name, "top", False, db.Trans(db.Trans.R90, box.top, -box.left), rail=top),
            Edge(name, "top", True, db.Trans(db.Trans.M135, box.top, box.right), rail=top),
            Edge(name, "bottom", False, db.Trans(db.Trans.M45, -box.bottom, -box.left), rail="bottom"),
            Edge(name, "bottom", True, db.Trans(db.Trans.R270, -box.bottom, box.right), rail="bottom")]


def _cut(edges, regions, keepouts):
    """Strips within reach of a neighbour: twice the keep-out plus the furthest any shape reaches past its edge."""
    overshoot = dict.fromkeys(keepouts, 0)
    for edge in edges:
        for layer in keepouts:
            region = regions[edge.cell][layer]
            if not region.is_empty():
                overshoot[layer] = max(overshoot[layer], -region.bbox().transformed(edge.trans).left)
    for edge in edges:
        for layer, keepout in keepouts.items():
            region = regions[edge.cell][layer]
            if region.is_empty():
                continue
            reach = 2 * keepout + overshoot[layer]
            framed = region.transformed(edge.trans)
            bbox = framed.bbox()
            if bbox.left < reach:
                edge.strips[layer] = framed & db.Region(db.Box(bbox.left, bbox.bottom, reach, bbox.top))


def _groups(edges, shapes):
    groups = {}
    for index, region in enumerate(shapes):
        if region is None or region.is_empty():
            continue
        key = tuple(sorted(str(polygon) for polygon in region.each()))
        groups.setdefault(key, Group([], region)).members.append(index)
    return sorted(groups.values(), key=lambda group: (edges[group.members[0]].cell, group.members[0]))


# profiles

def _exact(region, grid):
    return region.non_rectilinear().is_empty() and region.grid_check(grid, grid).is_empty()


def _span(box, grid):
    """Grid steps whose band, one grid step wide and centred on the step, meets the box along v."""
    return -((grid - 2 * box.bottom) // (2 * grid)), (2 * box.top + grid) // (2 * grid)


def _profile(region, start, length, grid):
    """Smallest depth in each grid step along the edge: a lower bound, exact for rectilinear shapes on the grid."""
    profile = np.full(length, np.inf)
    for piece in region.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        low, high = _span(box, grid)
        window = profile[low - start:high - start + 1]
        if piece.is_box():
            np.minimum(window, box.left, out=window)
            continue
        points = list(piece.each_point_hull())
        x_bottom = min(point.x for point in points if point.y == box.bottom)
        x_top = min(point.x for point in points if point.y == box.top)
        slope = (x_top - x_bottom) / (box.top - box.bottom)
        steps = np.arange(low, high + 1) * grid
        below = np.maximum(box.bottom, steps - grid / 2) - box.bottom
        above = np.minimum(box.top, steps + grid / 2) - box.bottom
        depth = np.floor(np.minimum(x_bottom + slope * below, x_bottom + slope * above) - 1e-6)
        np.minimum(window, depth, out=window)
    return profile


def _profiles(regions, grid):
    starts, lengths, exact, arrays = [], [], [], []
    for region in regions:
        low, high = _span(region.bbox(), grid)
        starts.append(low)
        lengths.append(high - low + 1)
        exact.append(_exact(region, grid))
        arrays.append(_profile(region, low, high - low + 1, grid))
    lengths = np.array(lengths, dtype=np.int64)
    base = 1 + np.concatenate(([0], np.cumsum(lengths)[:-1])).astype(np.int64)
    return Profiles(np.array(starts, dtype=np.int64), lengths, base, np.array(exact, dtype=bool),
                    np.concatenate([[np.inf]] + arrays))


def _runs(profile):
    """Runs of one finite depth in a profile, as arrays of first step, last step and depth."""
    breaks = np.flatnonzero(profile[1:] != profile[:-1]) + 1
    firsts = np.concatenate(([0], breaks))
    lasts = np.concatenate((breaks - 1, [len(profile) - 1]))
    finite = np.isfinite(profile[firsts])
    return firsts[finite], lasts[finite], profile[firsts][finite]


def _along(first, last, length, grid, exact, spacing):
    """Steps within reach of one run, and the distance along the edge from each of them to the run.

    Off the grid or off the right angles a profile pins its shapes down only to half a
    grid step along the edge, so one step is taken off the distance.
    """
    low, high = max(0, first - spacing // grid - 1), min(length, last + spacing // grid + 2)
    steps = np.arange(low, high)
    gap = np.maximum(0, np.maximum(first - steps, steps - last))
    return low, high, (gap if exact else np.maximum(gap - 1, 0)) * grid


def _limit(profile, spacing, grid, exact):
    """The depth below which another profile comes closer than the spacing to this one, at each step."""
    limit = np.full(len(profile), -np.inf)
    for first, last, depth in zip(*_runs(profile)):
        low, high, along = _along(first, last, len(profile), grid, exact, spacing)
        reach = np.where(along < spacing, np.sqrt(np.maximum(spacing * spacing - along * along, 0)), -np.inf)
        np.maximum(limit[low:high], reach - depth, out=limit[low:high])
    return limit


def _estimate(profile, rows, spacing, grid, exact):
    """A lower bound of the distance from this profile's shapes to those of each row, exact on the grid."""
    best = np.full(len(rows), np.inf)
    for first, last, depth in zip(*_runs(profile)):
        low, high, along = _along(first, last, len(profile), grid, exact, spacing)
        across = np.maximum(rows[:, low:high] + depth, 0)
        np.minimum(best, np.sqrt(across * across + along * along).min(axis=1), out=best)
    return best


def _flag(profile, rows, exact, rows_exact, spacing, grid):
    """Rows that come closer than the spacing to the profile, and the distance each one is proven to keep."""
    loose = _limit(profile, spacing, grid, False)
    tight = _limit(profile, spacing, grid, True) if exact else loose
    both = rows_exact & exact
    if both.all() or not both.any():
        hits = (rows < (tight if exact else loose)).any(axis=1)
    else:
        hits = np.where(both, (rows < tight).any(axis=1), (rows < loose).any(axis=1))
    floors = np.empty(hits.sum())
    for mode in (True, False):
        chosen = both[hits] == mode
        if chosen.any():
            floors[chosen] = _estimate(profile, rows[hits][chosen], spacing, grid, mode)
    return hits, floors


# confirmation with klayout.db

def _closest(first, second):
    """Distance between two edges and the midpoint of their closest points, in dbu."""
    def nearest(point, edge):
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else min(1.0, max(0.0, ((point[0] - x1) * dx + (point[1] - y1) * dy) / length))
        return x1 + t * dx, y1 + t * dy

    candidates = []
    for edge, other in ((first, second), (second, first)):
        for point in ((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)):
            target = nearest(point, other)
            candidates.append((math.dist(point, target), (point[0] + target[0]) / 2, (point[1] + target[1]) / 2))

    # parallel edges are closest all along their overlap, whose middle is taken
    distance = min(candidate[0] for candidate in candidates)
    middles = [candidate[1:] for candidate in candidates if candidate[0] <= distance + TOLERANCE]
    return distance, db.DPoint(sum(x for x, _ in middles) / len(middles), sum(y for _, y in middles) / len(middles))


def _measure(left, right, spacing):
    """The smallest spacing under the limit between shapes of the two placed strips, or None."""
    if not left.interacting(right).is_empty():
        contact = min((polygon.bbox() for polygon in (left.sized(1) & right.sized(1)).each()),
                      key=lambda box: (box.bottom, box.left))
        return 0.0, db.DPoint(contact.center().x, contact.center().y), contact
    pairs = list(left.separation_check(right, spacing).each())
    if not pairs:
        return None
    nearest = min(pair.distance() for pair in pairs)
    measured = [(*_closest(pair.first, pair.second), pair.bbox()) for pair in pairs if pair.distance() <= nearest + 1]
    return min(measured, key=lambda item: (item[0], item[1].y, item[1].x))


class Confirmer:
    """Confirms flagged pairs with klayout.db, worst first, until no other flagged pair can be worse.

    Each candidate carries the distance its profiles prove (its floor), so for every group
    the pairs are confirmed in that order and the search stops at the first confirmed
    spacing no larger than the next floor.
    """

    def __init__(self, measure):
        self.measure = measure
        self.cache = {}
        self.batches = []

    def add(self, groups, floors, ties, keys):
        """Candidates as arrays: group, floor, tie-breaking rank and the key that measure() takes, one row each."""
        if len(groups):
            self.batches.append((groups, floors, ties, keys))

    def worst(self):
        if not self.batches:
            return {}
        groups, floors, ties, keys = (np.concatenate(part) for part in zip(*self.batches))
        order = np.lexsort((*ties.T[::-1], floors, groups))
        groups, floors, keys = groups[order], floors[order], keys[order]
        starts = np.flatnonzero(np.diff(groups, prepend=-1))
        found = {}
        for start, end in zip(starts, list(starts[1:]) + [len(groups)]):
            best = None
            for row in range(start, end):
                if best is not None and best[0][0] <= floors[row] + TOLERANCE:
                    break
                key = tuple(keys[row].tolist())
                if key not in self.cache:
                    self.cache[key] = self.measure(key)
                worst = self.cache[key]
                if worst is not None and (best is None or worst[0] < best[0][0]):
                    best = (worst, key)
            if best is not None:
                found[int(groups[start])] = best
        return found


class Report:
    """The worst finding of each cell and rule."""

    def __init__(self, library):
        self.library = library
        self.best = {}

    def add(self, cell, rule, layer, to_cell, worst, message, order):
        distance, point, box = worst
        value = round(self.library.um(distance), 4)
        key = (value, order)
        if (cell, rule) in self.best and self.best[(cell, rule)][0] <= key:
            return
        local = db.DTrans(to_cell).trans(point)
        result = finding(self.library, rule, layer, local.x, local.y, message, value, box.transformed(to_cell))
        self.best[(cell, rule)] = (key, result)

    def findings(self, cell):
        return [item[1] for (name, _), item in sorted(self.best.items()) if name == cell]


def _ranks(names):
    """Rank of each name in sorted order, for breaking ties between equal spacings."""
    order = sorted(range(len(names)), key=lambda index: (names[index], index))
    ranks = np.empty(len(names), dtype=np.int64)
    ranks[order] = np.arange(len(names))
    return ranks


# side seams

def _placement(left, right):
    """The placement that puts these two edges on the left and right of a seam, written with fewer mirrors."""
    def text(first, second):
        return (f"{first.cell}{' mirrored' if first.side == 'left' else ''} | "
                f"{second.cell}{' mirrored' if second.side == 'right' else ''}")

    mirrors = (left.side == "left") + (right.side == "right")
    if mirrors < 1 or (mirrors == 1 and left.cell <= right.cell):
        return text(left, right)
    return text(right, left)


def _judge_sides(library, setup, edges, report):
    grid = setup.grid
    intruding_edges = set()
    flagged = confirmed = 0
    for layer, keepout in setup.side.items():
        spacing = 2 * keepout
        groups = _groups(edges, [edge.strips.get(layer) for edge in edges])
        intruding = [number for number, group in enumerate(groups) if group.shapes.bbox().left < keepout]
        if not intruding:
            continue
        for number in intruding:
            intruding_edges.update(groups[number].members)

        # every side edge starts at the row's bottom, so one range along v serves all
        spans = [_span(group.shapes.bbox(), grid) for group in groups]
        start = min(low for low, _ in spans)
        length = max(high for _, high in spans) - start + 1
        table = np.array([_profile(group.shapes, start, length, grid) for group in groups])
        exact = np.array([_exact(group.shapes, grid) for group in groups])
        names = [edges[group.members[0]].cell for group in groups]

        def measure(pair):
            first, second = pair
            return _measure(groups[first].shapes.transformed(db.Trans.M90), groups[second].shapes, spacing)

        confirmer = Confirmer(measure)
        ranks = _ranks(names)
        done = np.zeros(len(groups), dtype=bool)
        for number in intruding:
            hits, floors = _flag(table[number], table, exact[number], exact, spacing, grid)
            done[number] = True
            keep = ~done[hits] | (np.flatnonzero(hits) == number)
            others, floors = np.flatnonzero(hits)[keep], floors[keep]
            if not len(others):
                continue
            pairs = np.stack([np.minimum(others, number), np.maximum(others, number)], axis=1)
            mine = np.full(len(others), number)
            confirmer.add(mine, floors, np.stack([ranks[others], others], axis=1), pairs)
            away = others != number
            confirmer.add(others[away], floors[away], np.stack([ranks[mine[away]], mine[away]], axis=1), pairs[away])
            flagged += len(others)
        found = confirmer.worst()
        confirmed += len(confirmer.cache)

        rule = f"abutment.side.{layer}"
        for number, (worst, (first, second)) in found.items():
            near = number == first
            partner = edges[groups[second if near else first].members[0]]
            for index in groups[number].members:
                edge = edges[index]
                if near:
                    to_cell = (db.Trans.M90 * edge.trans).inverted()
                    placement = _placement(edge, partner)
                else:
                    to_cell = edge.trans.inverted()
                    placement = _placement(partner, edge)
                message = (f"{library.um(worst[0]):.4f} from {partner.cell} in {placement}, "
                           f"where {library.um(spacing):.3f} is needed")
                report.add(edge.cell, rule, layer, to_cell, worst, message, (partner.cell, placement))
    return len(intruding_edges), flagged, confirmed


# top and bottom edges

def _offsets(low, high, starts, lengths, site):
    """Site offsets at which each profile meets the grid steps low to high, as (profile, offset) arrays."""
    first = -((starts + lengths - 1 - low) // site)
    last = (high - starts) // site
    counts = np.where(lengths > 0, np.maximum(last - first + 1, 0), 0)
    which = np.repeat(np.arange(len(starts)), counts)
    offsets = first[which] + np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
    return which, offsets


def _flag_ends(setup, own, table, spacing):
    """(group, offset, floor) of every placement whose profiles come closer than the spacing to own's shapes."""
    grid, site = setup.grid, setup.site // setup.grid
    low, high = _span(own.bbox(), grid)
    low, high = low - spacing // grid - 1, high + spacing // grid + 1
    profile = _profile(own, low, high - low + 1, grid)
    exact = _exact(own, grid)
    positions = np.arange(low, high + 1)

    which, offsets = _offsets(low, high, table.start, table.length, site)
    flagged = [np.empty((0, 3))]
    chunk = max(1, CHUNK // len(positions))
    for begin in range(0, len(which), chunk):
        other, offset = which[begin:begin + chunk], offsets[begin:begin + chunk]
        local = positions[None, :] - (offset * site + table.start[other])[:, None]
        valid = (local >= 0) & (local < table.length[other][:, None])
        depth = table.flat[np.where(valid, table.base[other][:, None] + local, 0)]
        hits, floors = _flag(profile, depth, exact, table.exact[other], spacing, grid)
        if hits.any():
            flagged.append(np.stack([other[hits], offset[hits], floors], axis=1))
    return np.concatenate(flagged)


def _intruding_ends(setup, frames):
    """The shapes of each unflipped frame inside the end keep-out, by frame and layer."""
    intruding = {}
    for index, frame in enumerate(frames):
        if frame.flipped:
            continue
        for layer, keepout in setup.end.items():
            strip = frame.strips.get(layer)
            if strip is not None:
                shapes = db.Region([polygon for polygon in strip.each() if polygon.bbox().left < keepout])
                if not shapes.is_empty():
                    intruding.setdefault(index, {})[layer] = shapes
    return intruding


def _count_judged(setup, frames, intruding):
    """Placements of an intruding frame against every frame whose shapes come within reach, on any layer."""
    grid, site = setup.grid, setup.site // setup.grid
    reach = 2 * max(setup.end.values(), default=0) // grid + 1
    extents = [np.array([_span(frame.strips[layer].bbox(), grid) if layer in frame.strips else (0, -1)
                         for frame in frames]).reshape(-1, 2) for layer in setup.end]
    firsts = np.min([np.where(extent[:, 1] >= extent[:, 0], extent[:, 0], FAR) for extent in extents], axis=0)
    lasts = np.max([np.where(extent[:, 1] >= extent[:, 0], extent[:, 1], -FAR) for extent in extents], axis=0)
    count = 0
    for shapes in intruding.values():
        spans = [_span(region.bbox(), grid) for region in shapes.values()]
        which, _ = _offsets(min(low for low, _ in spans) - reach, max(high for _, high in spans) + reach,
                            firsts, np.maximum(lasts - firsts + 1, 0), site)
        count += len(which)
    return count


def _owners(setup, intruding, layer):
    """Intruding shapes of one layer, each shared by every frame that holds it at the same place within a site.

    Each is (shape, [(frame, sites it is moved by)]).
    """
    owners = {}
    for index in sorted(intruding):
        for polygon in intruding[index].get(layer, db.Region()).each():
            shift = polygon.bbox().bottom // setup.site
            canonical = polygon.moved(0, -shift * setup.site)
            owners.setdefault(str(canonical), (db.Region(canonical), []))[1].append((index, shift))
    return list(owners.values())


def _judge_ends(library, setup, edges, report):
    intruding_edges = set()
    judged = flagged = confirmed = 0
    for rail in ("top", "bottom"):
        frames = [edge for edge in edges if edge.rail == rail]
        intruding = _intruding_ends(setup, frames)
        intruding_edges.update((frames[index].cell, frames[index].side) for index in intruding)
        judged += _count_judged(setup, frames, intruding)

        for layer, keepout in setup.end.items():
            spacing = 2 * keepout
            owners = _owners(setup, intruding, layer)
            if not owners:
                continue
            groups = _groups(frames, [frame.strips.get(layer) for frame in frames])
            table = _profiles([group.shapes for group in groups], setup.grid)

            def measure(key):
                number, other, offset = key
                place = db.Trans(db.Trans.M90, 0, offset * setup.site)
                return _measure(owners[number][0], groups[other].shapes.transformed(place), spacing)

            # owners are numbered first, the other groups after them
            confirmer = Confirmer(measure)
            count = len(owners)
            ranks = _ranks([frames[group.members[0]].cell for group in groups])
            owner_ranks = _ranks([frames[members[0][0]].cell for _, members in owners])
            for number, (shapes, members) in enumerate(owners):
                hits = _flag_ends(setup, shapes, table, spacing)
                if not len(hits):
                    continue
                other, offset, floors = hits[:, 0].astype(np.int64), hits[:, 1].astype(np.int64), hits[:, 2]
                mine = np.full(len(other), number)
                keys = np.stack([mine, other, offset], axis=1)
                confirmer.add(mine, floors, np.stack([ranks[other], offset], axis=1), keys)
                confirmer.add(count + other, floors, np.stack([owner_ranks[mine], -offset - members[0][1]], axis=1),
                              keys)
                flagged += len(other)
            found = confirmer.worst()
            confirmed += len(confirmer.cache)

            rule = f"abutment.end.{layer}"
            for number, (worst, (own, other, offset)) in found.items():
                if number < count:
                    upper = frames[groups[other].members[0]]
                    pairs = [(frames[index], upper, shift, frames[index],
                              frames[index].trans.inverted() * db.Trans(0, shift * setup.site))
                             for index, shift in owners[number][1]]
                else:
                    index, shift = owners[own][1][0]
                    place = db.Trans(db.Trans.M90, 0, offset * setup.site)
                    pairs = [(frames[index], frames[member], shift, frames[member],
                              (place * frames[member].trans).inverted()) for member in groups[number - count].members]
                for lower, upper, shift, frame, to_cell in pairs:
                    partner = upper if frame is lower else lower
                    where = "above" if lower.side == "top" else "below"
                    row = "flipped row" if lower.side == upper.side else "row"
                    placement = (f"{upper.cell}{' mirrored' if upper.flipped else ''} in the {row} {where} "
                                 f"{lower.cell}, offset {library.um((offset + shift) * setup.site):+.2f}")
                    message = (f"{library.um(worst[0]):.4f} from {partner.cell} with {placement}, "
                               f"where {library.um(spacing):.3f} is needed")
                    report.add(frame.cell, rule, layer, to_cell, worst, message, (partner.cell, placement))
    return len(intruding_edges), judged, flagged, confirmed


def run(library, cells):
    """Abutment of every row cell with every other and with itself, at its side edges and across its rails.

    The counts of the run are left in last_stats (also run.last_stats): row cells,
    ordered side placements (placed), side edges screened, intruding edges, ordered
    placements judged after screening (judged), placements the profiles flagged and
    pairs of strips measured with klayout.db (confirmed); the same for the top and
    bottom edges (end_...), where a placement is a cell against another mirrored about
    the shared rail at one site offset and x flip; and seconds.
    """
    started = time.perf_counter()
    setup = _setup(library.rules)

    # cells that take part, and the reason of each one that cannot
    reasons, row = {}, {}
    for name in sorted(library.cells):
        cell = library.cells[name]
        reason = missing_input(cell)
        if reason is None and not is_row_cell(cell):
            continue
        if reason is None and cell.macro.size is None:
            reason = f"{name} has no SIZE in its LEF"
        if reason is None:
            absent = [layer for layer in setup.rails if cell.region(layer).is_empty()]
            if absent:
                reason = f"{name} has no {' or '.join(absent)} shapes, which its rails need"
        if reason:
            reasons[name] = reason
        else:
            row[name] = cell

    boxes = {name: _cell_box(library, setup, cell) for name, cell in row.items()}
    layers = sorted(set(setup.side) | set(setup.end))
    regions = {name: {layer: _judged(setup, cell, boxes[name], layer) for layer in layers}
               for name, cell in row.items()}

    report = Report(library)
    sides = [edge for name in row for edge in _side_edges(name, boxes[name])]
    _cut(sides, regions, setup.side)
    intruding, flagged, confirmed = _judge_sides(library, setup, sides, report)

    ends = [edge for name in row for edge in _end_edges(name, boxes[name], round(boxes[name].height() / setup.height))]
    _cut(ends, regions, setup.end)
    end_intruding, end_judged, end_flagged, end_confirmed = _judge_ends(library, setup, ends, report)

    results = {}
    for name in cells:
        if name not in library.cells:
            results[name] = Result.failed_to_run(f"{name} is not in the library")
        elif name in reasons:
            results[name] = Result.failed_to_run(reasons[name])
        elif name not in row:
            results[name] = Result.of([])
        else:
            rails = _rail_findings(library, setup, row[name], boxes[name])
            results[name] = Result.of(rails + report.findings(name))

    edges = 2 * len(row)
    sites = sum(round(box.width() / setup.site) for box in boxes.values())
    last_stats.clear()
    last_stats.update(
        cells=len(row),
        placed=edges * edges,
        edges=edges,
        intruding=intruding,
        judged=edges * edges - (edges - intruding) ** 2,
        flagged=flagged,
        confirmed=confirmed,
        end_placed=4 * (2 * len(row) * sites + len(row) ** 2),
        end_edges=edges,
        end_intruding=end_intruding,
        end_judged=end_judged,
        end_flagged=end_flagged,
        end_confirmed=end_confirmed,
        seconds=round(time.perf_counter() - started, 3),
    )
    return results


run.last_stats = last_stats
