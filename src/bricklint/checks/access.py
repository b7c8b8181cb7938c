import math

import klayout.db as db

from ..model import Result
from ..rules import RuleError
from . import finding, judgeable

METALS = ("li1", "met1")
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
RANK = (OFF_PIN, NEAR_LI1, NEAR_MET1)


class Template:
    """The rule file's track grid and access point, in doubled dbu."""

    def __init__(self, library):
        rules = library.rules
        self.dbu = library.dbu

        def length(key):
            return SCALE * library.to_dbu(rules.get(key))

        self.pitch = length("tracks.vertical_pitch")
        self.offset = length("tracks.vertical_offset")
        self.site = SCALE * library.to_dbu(rules.site_width)
        self.row = SCALE * library.to_dbu(rules.height)
        self.free = sorted(SCALE * library.to_dbu(y) for y in rules.get("tracks.horizontal_free"))
        self.cut = length("access.cut")
        across, along = length("access.landing_width"), length("access.landing_length")
        self.landings = sorted({(across, along), (along, across)})
        self.min_points = rules.get("access.min_points")
        self.li1_space = 2 * length("keepout.side.li1")
        self.met1_space = 2 * length("keepout.side.met1")
        if self.pitch <= 0 or self.site <= 0:
            raise RuleError("tracks.vertical_pitch and site.width must be positive")

        # a site that is not a whole pitch puts the tracks at other x in other sites
        step = math.gcd(self.pitch, self.site)
        self.phases = {}
        for sites in range(self.pitch // step):
            self.phases.setdefault((self.offset - sites * self.site) % self.pitch, sites)

    def um(self, value):
        return round(value * self.dbu / SCALE, 4)

    def free_tracks(self, height):
        """Free horizontal tracks over a cell of one or more rows, every other row flipped."""
        tracks = []
        for row in range(max(1, round(height / self.row))):
            if row % 2:
                tracks += [(row + 1) * self.row - y for y in self.free]
            else:
                tracks += [row * self.row + y for y in self.free]
        return sorted(tracks)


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


class PinAccess:
    """One signal pin against the cell's li1 and met1 drawing."""

    def __init__(self, template, pin, li1, met1):
        self.template = template
        self.shapes = {layer: scaled(pin.shapes[layer]) for layer in METALS if layer in pin.shapes}
        self.other_li1 = li1.not_interacting(self.shapes["li1"]) if "li1" in self.shapes else li1
        self.other_met1 = met1.not_interacting(self.shapes["met1"]) if "met1" in self.shapes else met1
        bbox = db.Box()
        for region in self.shapes.values():
            bbox += region.bbox()
        self.bbox = bbox
        self.verdicts = {}

    def crossings(self, mirror_x, mirror_y, phase, width, height):
        """Track crossings over the pin's bounding box, in the cell's own frame."""
        template, box = self.template, self.bbox
        if box.empty():
            return []
        left, right = (width - box.right, width - box.left) if mirror_x else (box.left, box.right)
        first = math.ceil((left - phase) / template.pitch)
        last = math.floor((right - phase) / template.pitch)
        xs = [phase + k * template.pitch for k in range(first, last + 1)]
        if mirror_x:
            xs = [width - x for x in xs]
        ys = [height - y if mirror_y else y for y in template.free_tracks(height)]
        return [(x, y) for x in xs for y in ys if box.bottom <= y <= box.top]

    def judge(self, x, y):
        """None for an access point, else why the crossing is not one."""
        if (x, y) not in self.verdicts:
            reasons = [self.judge_layer(layer, x, y) for layer in self.shapes]
            self.verdicts[x, y] = None if None in reasons else max(reasons, key=RANK.index)
        return self.verdicts[x, y]

    def judge_layer(self, layer, x, y):
        template = self.template
        landings = [centred(x, y, w, h) for w, h in template.landings]
        if layer == "li1":
            cut = centred(x, y, template.cut, template.cut)
            if not inside(cut, self.shapes["li1"]):
                return OFF_PIN
            if not clear(cut, self.other_li1, template.li1_space):
                return NEAR_LI1
        else:
            landings = [box for box in landings if inside(box, self.shapes["met1"])]
            if not landings:
                return OFF_PIN
        if not any(clear(box, self.other_met1, template.met1_space) for box in landings):
            return NEAR_MET1
        return None


def placements(template, symmetry):
    allowed = set(symmetry)
    for name, mirror_x, mirror_y, needs in ORIENTATIONS:
        if not set(needs) <= allowed:
            continue
        for phase, sites in sorted(template.phases.items(), key=lambda item: item[1]):
            label = name if len(template.phases) == 1 else f"{name} at site {sites} mod {len(template.phases)}"
            yield label, mirror_x, mirror_y, phase


def describe(template, misses, crossings):
    if not crossings:
        return "no track crossing falls on the pin"
    words = {
        OFF_PIN: "off the pin",
        NEAR_LI1: f"with the cut within {template.um(template.li1_space)} um of other li1",
        NEAR_MET1: f"with every landing within {template.um(template.met1_space)} um of other met1",
    }
    parts = [f"{misses.count(reason)} {words[reason]}" for reason in RANK if reason in misses]
    counted = f"{crossings} track crossing" + ("s" if crossings > 1 else "")
    if not parts:
        return f"{counted}, all usable"
    return f"of {counted}, " + ", ".join(parts)


def judge_cell(library, template, cell):
    macro = cell.macro
    width, height = (SCALE * library.to_dbu(value) for value in macro.size)
    signals = [pin for name, pin in sorted(macro.pins.items()) if (pin.use or "SIGNAL").upper() not in POWER_USES]
    if not signals:
        return Result.of([]), 0

    needed = {"met1"} | {layer for pin in signals for layer in pin.shapes if layer in METALS}
    lacking = sorted(layer for layer in needed if cell.region(layer).is_empty())
    if lacking:
        return Result.failed_to_run(f"{cell.name} has no {' or '.join(lacking)} drawing in its GDS"), len(signals)
    li1, met1 = scaled(cell.region("li1")), scaled(cell.region("met1"))

    findings = []
    for pin in signals:
        access = PinAccess(template, pin, li1, met1)
        layers = "/".join(layer for layer in METALS if layer in access.shapes) or "/".join(sorted(pin.shapes))
        failed = {}
        for label, mirror_x, mirror_y, phase in placements(template, macro.symmetry):
            crossings = access.crossings(mirror_x, mirror_y, phase, width, height)
            verdicts = [access.judge(x, y) for x, y in crossings]
            count = verdicts.count(None)
            if count >= template.min_points:
                continue
            if not access.shapes:
                why = "it has no li1 or met1 shape"
            else:
                why = describe(template, [verdict for verdict in verdicts if verdict], len(crossings))
            failed.setdefault((count, why), []).append(label)

        box = db.Box()
        for region in pin.shapes.values():
            box += region.bbox()
        for (count, why), labels in failed.items():
            where = labels[0] if len(labels) == 1 else ", ".join(labels[:-1]) + " and " + labels[-1]
            points = "access point" if count == 1 else "access points"
            message = (f"pin {pin.name} has {count} {points} placed {where}, "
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
        results[name], count = judge_cell(library, template, cell)
        pins += count
    run.last_stats = {"signal_pins": pins}
    return results
