import klayout.db as db

from ..model import Result
from ..rules import RuleError
from . import finding, judgeable, size_dbu

METALS = ("li1", "met1")
WELLS = ("nwell", "pwell")
CONDUCTORS = ("poly", "li1", "met1")
VIAS = (("licon", "poly", "li1"), ("mcon", "li1", "met1"))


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


class Nets:
    """The cell's conductors joined through their cuts, with the labels each piece carries."""

    def __init__(self, cell, vias=VIAS):
        layers = {layer for _, lower, upper in vias for layer in (lower, upper)}
        self.pieces = [(layer, polygon) for layer in CONDUCTORS if layer in layers for polygon in cell.region(layer).each()]
        parent = list(range(len(self.pieces)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        # join the pieces that one cut touches on both of its layers
        boxes = [polygon.bbox() for _, polygon in self.pieces]
        for via, lower, upper in vias:
            for cut in cell.region(via).each():
                box = cut.bbox()
                if cut.is_box():
                    touched = [index for index, (layer, polygon) in enumerate(self.pieces)
                               if layer in (lower, upper) and boxes[index].touches(box) and polygon.touches(box)]
                else:
                    region = db.Region(cut)
                    touched = [index for index, (layer, polygon) in enumerate(self.pieces)
                               if layer in (lower, upper) and boxes[index].touches(box)
                               and not db.Region(polygon).interacting(region).is_empty()]
                if {self.pieces[index][0] for index in touched} != {lower, upper}:
                    continue
                for index in touched[1:]:
                    parent[root(index)] = root(touched[0])
        self.net = [root(index) for index in range(len(self.pieces))]

        self.names = {}
        self.labels = {}
        for layer in METALS:
            for text, x, y in cell.labels.get(f"{layer}_label", []):
                point = db.Point(x, y)
                for index, (piece_layer, polygon) in enumerate(self.pieces):
                    if piece_layer == layer and polygon.bbox().contains(point) and polygon.inside(point):
                        self.names.setdefault(self.net[index], set()).add(text)
                        self.labels.setdefault(self.net[index], []).append((text, layer, point))

    def metal(self, name, layer, nets=None):
        """Drawn metal on one layer of the nets that carry a label of this name (or of the nets given)."""
        wanted = nets if nets is not None else {net for net, names in self.names.items() if name in names}
        region = db.Region()
        for index, (piece_layer, polygon) in enumerate(self.pieces):
            if piece_layer == layer and self.net[index] in wanted:
                region.insert(polygon)
        return region.merged()

    def under(self, layer, region):
        """Nets of the pieces on one layer that the region touches."""
        return {self.net[index] for index, (piece_layer, polygon) in enumerate(self.pieces)
                if piece_layer == layer and not db.Region(polygon).interacting(region).is_empty()}

    def shorts(self):
        return [(net, sorted(names)) for net, names in sorted(self.names.items()) if len(names) > 1]


def check_pins(library, cell):
    macro = cell.macro
    lef = library.rules.lef_layers()
    findings = []
    nets = Nets(cell)

    # one metal net with two names hides a pin on the other; poly is left out, because a tie cell
    # joins its output to a rail through a poly resistor
    metal = Nets(cell, VIAS[1:])
    for net, names in metal.shorts():
        text, layer, point = metal.labels[net][0]
        joined = " and ".join(names)
        findings.append(finding(library, "lefgds.pin", layer, point.x, point.y,
                                f"labels {joined} lie on one drawn net of li1 and met1"))

    # lef pins on the drawn metal that carries their label
    for name, pin in sorted(macro.pins.items()):
        for layer in METALS:
            shapes = pin.shapes.get(lef[layer])
            if shapes is None or shapes.is_empty():
                continue
            drawn = nets.metal(name, layer)
            off = shapes - drawn
            if off.is_empty():
                continue
            box = off.bbox()
            x, y = centre(box)
            if drawn.is_empty():
                message = f"LEF pin {name} lies on no drawn {layer} of a net labelled {name}"
            else:
                message = f"LEF pin {name} reaches {area(library, off)} um2 off the drawn {layer} labelled {name}"
            findings.append(finding(library, "lefgds.pin", layer, x, y, message, value=area(library, off), box=box))

    # gds pin squares on the lef pin of their name, or joined to it through mcon
    for layer in METALS:
        drawn, stray = gds_pins(cell, layer)
        for name, (point, region) in sorted(drawn.items()):
            pin = macro.pins.get(name)
            if pin is None:
                message = f"GDS pin {name} is not in the LEF"
            elif lef[layer] in pin.shapes:
                off = region - pin.shapes[lef[layer]]
                if off.is_empty():
                    continue
                message = f"GDS pin {name} reaches {area(library, off)} um2 off LEF pin {name}"
            else:
                joined = nets.under(layer, region)
                others = [other for other in METALS if lef[other] in pin.shapes]
                if others and all((pin.shapes[lef[other]] - nets.metal(name, other, joined)).is_empty()
                                  for other in others):
                    continue
                listed = ", ".join(sorted(pin.shapes)) or "none"
                message = f"GDS pin {name} on {layer} is not joined to LEF pin {name} (LEF: {listed})"
            findings.append(finding(library, "lefgds.pin", layer, point.x, point.y, message,
                                    value=area(library, region), box=region.bbox()))

        # a label off every pin shape marks no pin
        for name, point in stray:
            findings.append(finding(library, "lefgds.pin", layer, point.x, point.y,
                                    f"label {name} on {layer}_label lies on no {layer}_pin shape"))
    return findings


def well_regions(library, cell):
    """GDS regions that LEF well geometry must lie on: the nwell, and the rest of the cell with the pwell pins."""
    width, height = size_dbu(library, cell)
    nwell = cell.region("nwell")
    substrate = (db.Region(db.Box(0, 0, width, height)) + cell.region("pwell_pin")).merged() - nwell
    return {"nwell": nwell, "pwell": substrate}


def check_wells(library, cell):
    macro = cell.macro
    rules = library.rules
    regions = well_regions(library, cell)
    findings = []
    width, height = size_dbu(library, cell)
    middle = (width / 2, height / 2)

    for well in WELLS:
        lef_layer = rules.get(f"lef.{well}")
        drawn, stray = gds_pins(cell, well)
        where = "the GDS nwell" if well == "nwell" else "the cell outside nwell or on a pwell pin"

        # every lef shape on the well layer lies on its well
        carried = False
        for name, pin in sorted(macro.pins.items()):
            shapes = pin.shapes.get(lef_layer)
            if shapes is None or shapes.is_empty():
                continue
            carried = True
            off = shapes - regions[well]
            if off.is_empty():
                continue
            box = off.bbox()
            x, y = centre(box)
            findings.append(finding(library, "lefgds.well", well, x, y,
                                    f"LEF pin {name} on {lef_layer} reaches {area(library, off)} um2 off {where}",
                                    value=area(library, off), box=box))

        # every labelled well pin of the gds has its lef pin on the same well
        for name, (point, region) in sorted(drawn.items()):
            pin = macro.pins.get(name)
            shapes = None if pin is None else pin.shapes.get(lef_layer)
            if pin is None:
                message = f"GDS well pin {name} on {well} is not in the LEF"
            elif shapes is None or shapes.is_empty():
                message = f"LEF pin {name} has no {lef_layer} shape for the GDS well pin on {well}"
            else:
                off = region - shapes
                if off.is_empty():
                    continue
                message = f"GDS well pin {name} reaches {area(library, off)} um2 off LEF pin {name} on {lef_layer}"
            findings.append(finding(library, "lefgds.well", well, point.x, point.y, message,
                                    value=area(library, region), box=region.bbox()))
        for name, point in stray:
            findings.append(finding(library, "lefgds.well", well, point.x, point.y,
                                    f"label {name} on {well}_label lies on no {well}_pin shape"))

        # a drawn nwell with no lef pin over it leaves the well unconnected in the abstract
        if well == "nwell" and not carried and not regions["nwell"].is_empty():
            box = regions["nwell"].bbox()
            x, y = centre(box)
            findings.append(finding(library, "lefgds.well", well, x, y,
                                    f"the GDS draws nwell but no LEF pin has a {lef_layer} shape", box=box))
    return findings


def check_obstructions(library, cell):
    macro = cell.macro
    lef = library.rules.lef_layers()
    findings = []
    for layer in METALS:
        covered = db.Region()
        if lef[layer] in macro.obs:
            covered += macro.obs[lef[layer]]
        for pin in macro.pins.values():
            if lef[layer] in pin.shapes:
                covered += pin.shapes[lef[layer]]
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


def empty_pins(cell):
    """Signal and rail pins of the LEF with no geometry, which no check can judge."""
    wells = {text for well in WELLS for text, _, _ in cell.labels.get(f"{well}_label", [])}
    return [name for name, pin in sorted(cell.macro.pins.items())
            if name not in wells and not any(not region.is_empty() for region in pin.shapes.values())]


def run(library, cells):
    try:
        for layer in ["boundary", "poly", "licon", "mcon", "nwell"] + [metal + purpose for metal in METALS + WELLS
                                                      for purpose in ("", "_pin", "_label") if metal + purpose != "pwell"]:
            library.rules.layer(layer)
        for role in WELLS + ("local_interconnect", "first_metal"):
            library.rules.get(f"lef.{role}")
    except RuleError as error:
        return {name: Result.failed_to_run(f"lefgds: rule file: {error}") for name in cells}

    results = {}
    for name in cells:
        cell, reason = judgeable(library, name)
        if reason is None and empty_pins(cell):
            reason = f"LEF pin {', '.join(empty_pins(cell))} of {name} has no geometry"
        if reason:
            results[name] = Result.failed_to_run(reason)
            continue
        results[name] = Result.of(check_size(library, cell) + check_pins(library, cell)
                                  + check_wells(library, cell) + check_obstructions(library, cell))
    return results
