import math

import klayout.db as db

from ..model import Result
from ..rules import ACCESS_METALS, RuleError
from . import finding, judgeable

POWER_USES = ("POWER", "GROUND")

# DEF orientation, mirrored in x, mirrored in y, SYMMETRY the macro needs
ORIENTATIONS = (
    ("N", False, False, ()),
    ("FN", True, False, ("Y",)),
    ("FS", False, True, ("X",)),
    ("S", True, True, ("X", "Y")),
)

# geometry is held at twice the dbu, so half a cut or landing is a whole unit
SCALE = 2

OFF_PIN = "off the pin"
NEAR_LI1 = "near li1"
NEAR_MET1 = "near met1"
NEAR_METAL = "near metal"
RANK = (OFF_PIN, NEAR_LI1, NEAR_MET1, NEAR_METAL)


class Undrawn(Exception):
    """A cell whose GDS lacks a layer that its pins are judged against."""


class Tracks:
    """Lines at offset + k * pitch in the row's frame, along x (step: the site) or y (step: the row)."""

    def __init__(self, pitch, offset, step, grid):
        if pitch <= 0 or step <= 0:
            raise RuleError("track pitches, site.width and site.height must be positive")
        self.pitch, self.offset, self.grid = pitch, offset, grid
        self.step = step
        self.period = pitch // math.gcd(pitch, step)

    def phase(self, index):
        return (self.offset - index * self.step) % self.pitch

    def within(self, low, high, index, size):
        phase = self.phase(index)
        first = math.ceil((low - phase) / self.pitch)
        last = math.floor((high - phase) / self.pitch)
        return [phase + k * self.pitch for k in range(first, last + 1)]

    def halves(self, low, high, index, size):
        # midway between two tracks, rounded down onto the grid in the placed frame as the router does
        lines = self.within(low - self.pitch, high + self.pitch, index, size)
        middles = (floor_to(a + (b - a) // 2, self.grid) for a, b in zip(lines, lines[1:]))
        return [middle for middle in middles if low <= middle <= high and middle not in lines]


class FreeTracks:
    """The free horizontal met1 tracks of the rule file, every other row of a taller cell flipped."""

    period = 1

    def __init__(self, free, row):
        self.free, self.row = free, row

    def within(self, low, high, index, size):
        tracks = []
        for row in range(max(1, round(size / self.row))):
            if row % 2:
                tracks += [(row + 1) * self.row - y for y in self.free]
            else:
                tracks += [row * self.row + y for y in self.free]
        return sorted(y for y in tracks if low <= y <= high)


class Reach:
    """How a pin drawn on one layer is reached: the axis its own candidates run along, the tracks of
    both axes and the side of the square that must fit in the pin."""

    def __init__(self, layer, axis, own, fixed, side, upper=False):
        self.layer, self.axis, self.own, self.fixed, self.side = layer, axis, own, fixed, side
        self.upper = upper


class Template:
    """The rule file's tracks and access geometry, in doubled dbu."""

    def __init__(self, library):
        rules = self.rules = library.rules
        self.library = library
        self.dbu = library.dbu
        self.grid = self.length("process.grid")
        self.site = self.length("site.width")
        self.row = self.length("site.height")
        if self.site <= 0 or self.row <= 0:
            raise RuleError("site.width and site.height must be positive")
        self.vertical = Tracks(self.length("tracks.vertical_pitch"), self.length("tracks.vertical_offset"),
                               self.site, self.grid)
        self.free = FreeTracks(sorted(self.length_of(y) for y in rules.get("tracks.horizontal_free")), self.row)
        self.cut = self.length("access.cut")
        across, along = self.length("access.landing_width"), self.length("access.landing_length")
        self.landings = sorted({(across, along), (along, across)})
        self.met1_width = self.length("access.met1_width")
        self.min_points = rules.get("access.min_points")
        self.li1_space = 2 * self.length("keepout.side.li1")
        self.met1_space = 2 * self.length("keepout.side.met1")
        self.reaches = {
            "li1": Reach("li1", "x", self.vertical, self.free, self.cut),
            "met1": Reach("met1", "x", self.vertical, self.free, self.met1_width),
        }
        self.spacing = {"li1": self.li1_space, "met1": self.met1_space}

        # LEF layer names by the rule file's own names of li1, met1 and the metals above
        self.lef = rules.lef_layers()

    def length_of(self, value):
        return SCALE * self.library.to_dbu(value)

    def length(self, key):
        return self.length_of(self.rules.get(key))

    def um(self, value):
        return round(value * self.dbu / SCALE, 4)

    def metal_tracks(self, metal):
        direction = self.rules.get(f"tracks.{metal}.direction")
        if direction not in ("horizontal", "vertical"):
            raise RuleError(f"key 'tracks.{metal}.direction': expected horizontal or vertical, got {direction!r}")
        step = self.site if direction == "vertical" else self.row
        tracks = Tracks(self.length(f"tracks.{metal}.pitch"), self.length(f"tracks.{metal}.offset"), step, self.grid)
        return direction, tracks

    def reach(self, metal):
        """The reach of a pin on metal, read from the rule file the first time a pin needs it."""
        if metal not in self.reaches:
            direction, own = self.metal_tracks(metal)
            index = ACCESS_METALS.index(metal)
            other = ACCESS_METALS[index + 1] if index + 1 < len(ACCESS_METALS) else ACCESS_METALS[index - 1]
            other_direction, fixed = self.metal_tracks(other)
            if other_direction == direction:
                raise RuleError(f"keys 'tracks.{metal}.direction' and 'tracks.{other}.direction' must differ")
            axis = "x" if direction == "vertical" else "y"
            self.reaches[metal] = Reach(metal, axis, own, fixed, self.length(f"tracks.{metal}.width"), upper=True)
            self.spacing[metal] = self.length(f"tracks.{metal}.spacing")
        return self.reaches[metal]

    def drawn(self, metal):
        """True when the rule file names the GDS layer of metal, so the cell's drawing of it is judged."""
        return metal in ("li1", "met1") or "layers" in self.rules.data and metal in self.rules.data["layers"]


def floor_to(value, grid):
    return value // grid * grid


def scaled(region):
    return region.transformed(db.ICplxTrans(float(SCALE)))


def centred(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def inside(box, region):
    bbox = region.bbox()
    return bbox.contains(box.p1) and bbox.contains(box.p2) and (db.Region(box) - region).is_empty()


def point_to_box(x, y, box):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return dx * dx + dy * dy


def point_to_segment(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    ex, ey = ax + t * dx - point.x, ay + t * dy - point.y
    return ex * ex + ey * ey


def distance_squared(box, polygon):
    if not (db.Region(box) & db.Region(polygon)).is_empty():
        return 0
    corners = (box.p1, db.Point(box.right, box.bottom), box.p2, db.Point(box.left, box.top))
    best = math.inf
    for edge in polygon.each_edge():
        best = min(best, point_to_box(edge.p1.x, edge.p1.y, box), *(point_to_segment(c, edge) for c in corners))
    return best


def clear(box, obstacles, space):
    """True when every obstacle keeps at least space from the box, measured euclidean."""
    # clipping to the window adds edges at exactly space from the box, which never count
    near = obstacles & db.Region(box.enlarged(space, space))
    return all(distance_squared(box, polygon) >= space * space for polygon in near.each())


def maximal_rectangles(region):
    """Every rectangle inside a Manhattan region that cannot grow on any side."""
    corners = [edge.p1 for polygon in region.each() for edge in polygon.each_edge()]
    xs = sorted({point.x for point in corners})
    ys = sorted({point.y for point in corners})
    # every cell of the coordinate grid is at least two units wide, so a unit box round its centre lies within it
    filled = [[(db.Region(db.Box((left + right) // 2 - 1, (bottom + top) // 2 - 1,
                                 (left + right) // 2 + 1, (bottom + top) // 2 + 1)) - region).is_empty()
               for left, right in zip(xs, xs[1:])]
              for bottom, top in zip(ys, ys[1:])]
    rectangles = []
    for first in range(len(filled)):
        mask = list(filled[first])
        for last in range(first, len(filled)):
            mask = [a and b for a, b in zip(mask, filled[last])]
            column = 0
            while column < len(mask):
                if not mask[column]:
                    column += 1
                    continue
                end = column
                while end + 1 < len(mask) and mask[end + 1]:
                    end += 1
                below = first > 0 and all(filled[first - 1][column:end + 1])
                above = last + 1 < len(filled) and all(filled[last + 1][column:end + 1])
                if not below and not above:
                    rectangles.append(db.Box(xs[column], ys[first], xs[end + 1], ys[last + 1]))
                column = end + 1
    return rectangles


class PinAccess:
    """One signal pin against the cell's drawing, judged layer by layer."""

    def __init__(self, template, pin, drawing):
        self.template = template
        self.shapes = {layer: scaled(pin.shapes[name]) for layer, name in template.lef.items() if name in pin.shapes}
        self.others = {layer: region.not_interacting(self.shapes[layer]) if layer in self.shapes else region
                       for layer, region in drawing.items()}
        self.reaches = [template.reach(layer) for layer in self.shapes]
        self.maximal = {}
        self.verdicts = {}

    def placements(self, symmetry):
        """(label, mirror x, mirror y, site index, row index) for every placement that moves a track."""
        sites = rows = 1
        for reach in self.reaches:
            for tracks, axis in ((reach.own, reach.axis), (reach.fixed, "y" if reach.axis == "x" else "x")):
                if axis == "x":
                    sites = math.lcm(sites, tracks.period)
                else:
                    rows = math.lcm(rows, tracks.period)
        allowed = set(symmetry)
        for name, mirror_x, mirror_y, needs in ORIENTATIONS:
            if not set(needs) <= allowed:
                continue
            for site in range(sites):
                for row in range(rows):
                    label = name
                    if sites > 1:
                        label += f" at site {site} mod {sites}"
                    if rows > 1:
                        label += f" in row {row} mod {rows}"
                    yield label, mirror_x, mirror_y, site, row

    def rectangles(self, layer):
        if layer not in self.maximal:
            self.maximal[layer] = maximal_rectangles(self.shapes[layer])
        return self.maximal[layer]

    def candidates(self, reach, mirror_x, mirror_y, site, row, width, height):
        """Candidate positions on one layer, in the cell's own frame."""
        points = set()
        for box in self.rectangles(reach.layer):
            xs = self.spots(reach, "x", box.left, box.right, width, mirror_x, site)
            ys = self.spots(reach, "y", box.bottom, box.top, height, mirror_y, row)
            points.update((x, y) for x in xs for y in ys)
        return points

    def spots(self, reach, axis, low, high, size, mirror, index):
        """Coordinates along one axis of a rectangle, worked out in the placed frame and returned in the cell's."""
        own = axis == reach.axis
        tracks = reach.own if own else reach.fixed
        if mirror:
            low, high = size - high, size - low
        lines = tracks.within(low, high, index, size)
        spots = set(lines)
        if own or reach.upper:
            spots.update(tracks.halves(low, high, index, size))
            if len(lines) < 3:
                spots.add(floor_to(low + (high - low) // 2, self.template.grid))
        if own and high - low >= reach.side:
            spots.update((low + reach.side // 2, high - reach.side // 2))
        return {size - spot if mirror else spot for spot in spots}

    def judge(self, layer, x, y):
        """None for an access point, else why the candidate is not one."""
        if (layer, x, y) not in self.verdicts:
            self.verdicts[layer, x, y] = self.judge_layer(layer, x, y)
        return self.verdicts[layer, x, y]

    def judge_layer(self, layer, x, y):
        template = self.template
        reach = template.reach(layer)
        square = centred(x, y, reach.side, reach.side)
        if not inside(square, self.shapes[layer]):
            return OFF_PIN
        if layer == "li1":
            if not clear(square, self.others["li1"], template.li1_space):
                return NEAR_LI1
            landings = [centred(x, y, w, h) for w, h in template.landings]
            if not any(clear(box, self.others["met1"], template.met1_space) for box in landings):
                return NEAR_MET1
        elif layer == "met1":
            if not clear(square, self.others["met1"], template.met1_space):
                return NEAR_MET1
        elif layer in self.others and not clear(square, self.others[layer], template.spacing[layer]):
            return NEAR_METAL
        return None

    def count(self, mirror_x, mirror_y, site, row, width, height):
        """Distinct access points of one placement, and the reasons of the candidates that failed."""
        passed, failed = set(), {}
        for reach in self.reaches:
            for x, y in self.candidates(reach, mirror_x, mirror_y, site, row, width, height):
                reason = self.judge(reach.layer, x, y)
                if reason is None:
                    passed.add((x, y))
                else:
                    failed.setdefault((x, y), []).append(reason)
        reasons = [min(why, key=RANK.index) for point, why in failed.items() if point not in passed]
        return len(passed), reasons


def describe(template, reasons, candidates):
    if not candidates:
        return "no candidate point falls on the pin"
    words = {
        OFF_PIN: "off the pin",
        NEAR_LI1: f"with the cut within {template.um(template.li1_space)} um of other li1",
        NEAR_MET1: f"with every met1 landing within {template.um(template.met1_space)} um of other met1",
        NEAR_METAL: "within spacing of other metal of its layer",
    }
    parts = [f"{reasons.count(reason)} {words[reason]}" for reason in RANK if reason in reasons]
    counted = f"{candidates} candidate point" + ("s" if candidates > 1 else "")
    if not parts:
        return f"{counted}, all usable"
    return f"of {counted}, " + ", ".join(parts)


def signal_pins(macro):
    return [pin for name, pin in sorted(macro.pins.items()) if (pin.use or "SIGNAL").upper() not in POWER_USES]


def drawing(template, cell, signals):
    """The cell's drawing of every metal a pin is judged against, or the reason it cannot be judged."""
    layers = {"met1"}
    for pin in signals:
        for layer, name in template.lef.items():
            if name in pin.shapes and template.drawn(layer):
                layers.add(layer)
    lacking = sorted(layer for layer in layers if cell.region(layer).is_empty())
    if lacking:
        raise Undrawn(f"{cell.name} has no {' or '.join(lacking)} drawing in its GDS")
    return {layer: scaled(cell.region(layer)) for layer in layers | {"li1"}}


def judge_pins(library, template, cell):
    """For each signal pin: {placement: (count, reasons)} in the order of the placements."""
    macro = cell.macro
    width, height = (SCALE * library.to_dbu(value) for value in macro.size)
    signals = signal_pins(macro)
    metals = drawing(template, cell, signals) if signals else {}
    verdicts = {}
    for pin in signals:
        access = PinAccess(template, pin, metals)
        verdicts[pin.name] = {label: access.count(mirror_x, mirror_y, site, row, width, height)
                              for label, mirror_x, mirror_y, site, row in access.placements(macro.symmetry)}
    return verdicts


def pin_counts(library, template, cell):
    """{pin: {placement: count}} for the signal pins of a cell, judged exactly as the check judges them."""
    return {pin: {label: count for label, (count, _) in placements.items()}
            for pin, placements in judge_pins(library, template, cell).items()}


def judge_cell(library, template, cell):
    signals = {pin.name: pin for pin in signal_pins(cell.macro)}
    verdicts = judge_pins(library, template, cell)
    findings = []
    for name, placements in verdicts.items():
        pin = signals[name]
        routed = [name for name in template.lef.values() if name in pin.shapes]
        layers = "/".join(routed) or "/".join(sorted(pin.shapes))
        failed = {}
        for label, (count, reasons) in placements.items():
            if count >= template.min_points:
                continue
            if not routed:
                why = "it has no shape on a routing metal"
            else:
                why = describe(template, reasons, count + len(reasons))
            failed.setdefault((count, why), []).append(label)

        box = db.Box()
        for region in pin.shapes.values():
            box += region.bbox()
        for (count, why), labels in failed.items():
            where = labels[0] if len(labels) == 1 else ", ".join(labels[:-1]) + " and " + labels[-1]
            points = "access point" if count == 1 else "access points"
            message = (f"pin {name} has {count} {points} placed {where}, "
                       f"needs {template.min_points} ({why})")
            findings.append(finding(library, "access.min_points", layers or "none", (box.left + box.right) / 2,
                                    (box.bottom + box.top) / 2, message, value=count, box=box))
    return Result.of(findings), len(signals)


def run(library, cells):
    try:
        template = Template(library)
    except RuleError as error:
        return {name: Result.failed_to_run(f"access: rule file: {error}") for name in cells}

    results = {}
    pins = 0
    for name in cells:
        cell, reason = judgeable(library, name)
        if reason:
            results[name] = Result.failed_to_run(reason)
            continue
        try:
            results[name], count = judge_cell(library, template, cell)
        except RuleError as error:
            results[name] = Result.failed_to_run(f"access: rule file: {error}")
            continue
        except Undrawn as error:
            results[name] = Result.failed_to_run(str(error))
            continue
        pins += count
    run.last_stats = {"signal_pins": pins}
    return results
