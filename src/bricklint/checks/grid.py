import math

import klayout.db as db

from . import finding, is_row_cell, missing_input, size_dbu
from ..model import Result

# findings listed one by one for each layer, the rest summed up in one more
LISTED_VERTICES = 10
SUPPLIES = ("POWER", "GROUND")


def um(library, value):
    return round(library.um(value), 6)


def off_grid(region, step):
    """Off-grid vertices of the drawn polygons as (x, y, distance to the grid), distance along the worse axis."""
    raw = region.dup()
    raw.merged_semantics = False
    points = sorted({(pair.first.p1.x, pair.first.p1.y) for pair in raw.grid_check(step, step).each()})
    return [(x, y, max(min(x % step, -x % step), min(y % step, -y % step))) for x, y in points]


def vertex_findings(library, region, step, layer, what):
    points = off_grid(region, step)
    grid = um(library, step)
    findings = []
    for x, y, distance in points[:LISTED_VERTICES]:
        message = f"{what} vertex ({um(library, x):g}, {um(library, y):g}) is off the {grid:g} um grid"
        findings.append(finding(library, "grid.vertex", layer, x, y, message, um(library, distance)))
    rest = points[LISTED_VERTICES:]
    if rest:
        x, y, _ = rest[0]
        worst = max(distance for _, _, distance in rest)
        message = f"{len(rest)} more {what} vertices off the {grid:g} um grid, the first at ({um(library, x):g}, {um(library, y):g})"
        findings.append(finding(library, "grid.vertex", layer, x, y, message, um(library, worst)))
    return findings


def vertices(library, cell, step):
    names = {}
    for name in library.rules.data["layers"]:
        names.setdefault(library.rules.layer(name), name)
    findings = []
    for number in sorted(cell.vertices):
        layer = names.get(number, "/".join(map(str, number)))
        findings += vertex_findings(library, cell.vertices[number], step, layer, "GDS")
    for pin in sorted(cell.macro.pins):
        for layer, region in sorted(cell.macro.pins[pin].shapes.items()):
            findings += vertex_findings(library, region, step, layer, f"LEF pin {pin}")
    for layer, region in sorted(cell.macro.obs.items()):
        findings += vertex_findings(library, region, step, layer, "LEF OBS")
    return findings


def frame(library, cell):
    rules = library.rules
    macro = cell.macro
    width, height = macro.size
    right, top = size_dbu(library, cell)
    findings = []

    sites = width / rules.site_width
    if width <= 0 or not math.isclose(sites, round(sites), abs_tol=1e-6):
        message = f"SIZE width {width:g} um is {sites:g} sites of {rules.site_width:g} um"
        findings.append(finding(library, "grid.width", "boundary", right, top // 2, message, round(sites, 6)))
    if not math.isclose(height, rules.height, abs_tol=1e-6):
        message = f"SIZE height {height:g} um differs from the site height of {rules.height:g} um"
        findings.append(finding(library, "grid.height", "boundary", right // 2, top, message, height))
    if any(not math.isclose(value, 0, abs_tol=1e-6) for value in macro.origin):
        message = f"ORIGIN ({macro.origin[0]:g}, {macro.origin[1]:g}) is not (0, 0)"
        findings.append(finding(library, "grid.origin", "boundary", 0, 0, message))
    for message in site_faults(library, macro):
        findings.append(finding(library, "grid.site", "boundary", right // 2, top // 2, message))
    return findings


def site_faults(library, macro):
    """What is wrong with the macro's SITE: its name, or its definition against the rule file."""
    rules = library.rules
    name = rules.get("site.name")
    if macro.site != name:
        return [f"SITE {macro.site or 'missing'}, the template's site is {name}"]
    site = library.sites.get(name)
    if site is None:
        return [f"SITE {name} is defined in no LEF file given"]
    where = f"SITE {name} at {site.path}:{site.line}"
    faults = []
    if site.size is None:
        faults.append(f"{where} has no SIZE")
    else:
        width, height = site.size
        if not (math.isclose(width, rules.site_width, abs_tol=1e-6) and math.isclose(height, rules.height, abs_tol=1e-6)):
            faults.append(f"{where} is {width:g} BY {height:g} um, the template's site is "
                          f"{rules.site_width:g} BY {rules.height:g} um")
    symmetry = tuple(rules.get("site.symmetry").split())
    if sorted(site.symmetry) != sorted(symmetry):
        faults.append(f"{where} has SYMMETRY {' '.join(site.symmetry) or 'missing'}, the template's is "
                      f"{' '.join(symmetry)}")
    if (site.cls or "").split() != rules.get("site.class").split():
        faults.append(f"{where} has CLASS {site.cls or 'missing'}, the template's is {rules.get('site.class')}")
    return faults


def nearest(low, high, lines):
    """Distance from the open range (low, high) to the nearest line, or 0 when a line runs through it."""
    best = None
    for line in lines:
        if low < line < high:
            return 0, True
        distance = low - line if line <= low else line - high
        best = distance if best is None else min(best, distance)
    return best, False


def vertical_lines(low, offset, pitch):
    below = offset + (low - offset) // pitch * pitch
    return [below, below + pitch]


def pins(library, cell):
    rules = library.rules
    offset = rules.to_dbu(rules.get("tracks.vertical_offset"))
    pitch = rules.to_dbu(rules.get("tracks.vertical_pitch"))
    row = rules.to_dbu(rules.height)
    free = [rules.to_dbu(y) for y in rules.get("tracks.horizontal_free")]

    # a cell of several rows has the free tracks of each, every other row flipped as placed
    rows = max(1, round(rules.to_dbu(cell.macro.size[1]) / row))
    free = sorted((index + 1) * row - y if index % 2 else index * row + y for index in range(rows) for y in free)
    findings = []
    for name, pin in sorted(cell.macro.pins.items()):
        if (pin.use or "SIGNAL").upper() in SUPPLIES:
            continue
        layer = "/".join(sorted(pin.shapes)) or "LEF"
        boxes = [polygon.bbox() for region in pin.shapes.values() for polygon in region.each()]
        if not boxes:
            findings.append(finding(library, "grid.pin shapes", layer, 0, 0, f"signal pin {name} has no shapes"))
            continue
        outline = db.Box()
        for box in boxes:
            outline += box
        center = outline.center()

        # a track along the pin's outline only touches it, so the line must run through a shape
        across = [nearest(box.left, box.right, vertical_lines(box.left, offset, pitch)) for box in boxes]
        if not any(hit for _, hit in across):
            distance = min(distance for distance, _ in across)
            message = (f"pin {name} lies between vertical tracks (x = {um(library, offset):g} + k * "
                       f"{um(library, pitch):g} um), {um(library, distance):g} um from the nearest")
            findings.append(finding(library, "grid.pin vertical track", layer, center.x, center.y,
                                    message, um(library, distance), outline))
        across = [nearest(box.bottom, box.top, free) for box in boxes]
        if not any(hit for _, hit in across):
            distance = min(distance for distance, _ in across)
            message = (f"pin {name} covers no free horizontal track (y = "
                       f"{', '.join(f'{um(library, y):g}' for y in free)} um), {um(library, distance):g} um from the nearest")
            findings.append(finding(library, "grid.pin horizontal track", layer, center.x, center.y,
                                    message, um(library, distance), outline))
    return findings


def judge(library, cell):
    reason = missing_input(cell)
    if reason:
        return Result.failed_to_run(reason)
    step = library.rules.to_dbu(library.rules.grid)
    findings = vertices(library, cell, step)
    if is_row_cell(cell):
        if cell.macro.size is None:
            return Result.failed_to_run(f"{cell.name} has no SIZE in {cell.macro.path}")
        findings += frame(library, cell) + pins(library, cell)
    return Result.of(findings)


def run(library, cells):
    return {name: judge(library, library.cells[name]) for name in cells}
