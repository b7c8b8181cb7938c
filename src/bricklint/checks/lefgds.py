import klayout.db as db

from ..model import Result
from ..rules import RuleError
from . import finding, judgeable, size_dbu

METALS = ("li1", "met1")


def um(library, value):
    return round(library.um(value), 4)


def area(library, region):
    return round(region.area() * library.dbu ** 2, 6)


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def check_size(library, cell):
    width, height = size_dbu(library, cell)
    expected = db.Box(0, 0, width, height)
    boundary = cell.region("boundary")
    if boundary.is_empty():
        layer = "/".join(str(number) for number in library.rules.layer("boundary"))
        x, y = centre(expected)
        message = (f"no boundary shape (layer {layer}) in the GDS, so SIZE "
                   f"{um(library, width)} x {um(library, height)} cannot be confirmed")
        return [finding(library, "lefgds.size", "boundary", x, y, message, box=expected)]

    difference = boundary ^ db.Region(expected)
    if difference.is_empty():
        return []
    drawn = boundary.bbox()
    offsets = (drawn.left - expected.left, drawn.bottom - expected.bottom,
               drawn.right - expected.right, drawn.top - expected.top)
    worst = max(abs(offset) for offset in offsets)
    shape = "" if boundary.count() == 1 and boundary.is_box() else " and is not one rectangle"
    message = (f"SIZE {um(library, width)} x {um(library, height)} but the boundary spans "
               f"({um(library, drawn.left)}, {um(library, drawn.bottom)}) to "
               f"({um(library, drawn.right)}, {um(library, drawn.top)}){shape}")
    x, y = centre(difference.bbox())
    return [finding(library, "lefgds.size", "boundary", x, y, message,
                    value=um(library, worst) if worst else None, box=difference.bbox())]


def gds_pins(cell, layer):
    """Pin purpose shapes under a label, by pin name, and the labels that sit on no pin shape."""
    shapes = list(cell.region(f"{layer}_pin").each())
    pins, stray = {}, []
    for text, x, y in cell.labels.get(f"{layer}_label", []):
        point = db.Point(x, y)
        hits = [polygon for polygon in shapes if polygon.bbox().contains(point) and polygon.inside(point)]
        if not hits:
            stray.append((text, point))
        for polygon in hits:
            pins.setdefault(text, (point, db.Region()))[1].insert(polygon)
    return {name: (point, region.merged()) for name, (point, region) in pins.items()}, stray


def check_pins(library, cell):
    macro = cell.macro
    findings = []
    for layer in METALS:
        drawn, stray = gds_pins(cell, layer)

        # lef pins covered by the gds pin of the same name
        for name, pin in sorted(macro.pins.items()):
            shapes = pin.shapes.get(layer)
            if shapes is None or shapes.is_empty():
                continue
            pin_region = drawn.get(name, (None, db.Region()))[1]
            uncovered = shapes - pin_region
            if uncovered.is_empty():
                continue
            box = uncovered.bbox()
            x, y = centre(box)
            if pin_region.is_empty():
                message = f"LEF pin {name} has no GDS pin {name} on {layer}_pin under it"
            else:
                message = f"LEF pin {name} reaches {area(library, uncovered)} um2 past GDS pin {name}"
            findings.append(finding(library, "lefgds.pin", layer, x, y, message,
                                    value=area(library, uncovered), box=box))

        # gds pins present in the lef on the same layer
        for name, (point, region) in sorted(drawn.items()):
            pin = macro.pins.get(name)
            if pin is None:
                message = f"GDS pin {name} is not in the LEF"
            elif layer not in pin.shapes:
                layers = ", ".join(sorted(pin.shapes)) or "none"
                message = f"GDS pin {name} has no {layer} shape in the LEF (LEF: {layers})"
            else:
                continue
            findings.append(finding(library, "lefgds.pin", layer, point.x, point.y, message,
                                    value=area(library, region), box=region.bbox()))

        # a label off every pin shape would hide its pin from both tests above
        for name, point in stray:
            findings.append(finding(library, "lefgds.pin", layer, point.x, point.y,
                                    f"label {name} on {layer}_label lies on no {layer}_pin shape"))
    return findings


def check_obstructions(library, cell):
    macro = cell.macro
    findings = []
    for layer in METALS:
        covered = db.Region()
        if layer in macro.obs:
            covered += macro.obs[layer]
        for pin in macro.pins.values():
            if layer in pin.shapes:
                covered += pin.shapes[layer]
        outside = cell.region(layer) - covered
        pieces = sorted(outside.merged().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        for polygon in pieces:
            box = polygon.bbox()
            x, y = centre(box)
            size = area(library, db.Region(polygon))
            message = (f"{layer} shape of {size} um2 from ({um(library, box.left)}, {um(library, box.bottom)}) "
                       f"to ({um(library, box.right)}, {um(library, box.top)}) lies under no OBS or pin of the LEF")
            findings.append(finding(library, "lefgds.obs", layer, x, y, message, value=size, box=box))
    return findings


def run(library, cells):
    try:
        for layer in ["boundary"] + [metal + purpose for metal in METALS for purpose in ("", "_pin", "_label")]:
            library.rules.layer(layer)
    except RuleError as error:
        return {name: Result.failed_to_run(f"lefgds: rule file: {error}") for name in cells}

    results = {}
    for name in cells:
        cell, reason = judgeable(library, name)
        if reason:
            results[name] = Result.failed_to_run(reason)
            continue
        results[name] = Result.of(check_size(library, cell) + check_pins(library, cell)
                                  + check_obstructions(library, cell))
    return results
