from pathlib import Path

import klayout.db as db

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")

SIGNAL_LAYERS = ("li1", "met1")
POWER_USE = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
POWER_LAYER = {"VPWR": "met1", "VGND": "met1", "VPB": "nwell", "VNB": "pwell"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def _um(value):
    return f"{value:.3f}"


def _rect(box, dbu):
    return f"RECT {_um(box.left * dbu)} {_um(box.bottom * dbu)} {_um(box.right * dbu)} {_um(box.top * dbu)} ;"


def _boxes(region):
    pieces = region.decompose_trapezoids_to_region()
    return sorted((polygon.bbox() for polygon in pieces.each()), key=lambda box: (box.bottom, box.left))


class Abstract:
    """What the LEF of a cell says, read from its flattened layout."""

    def __init__(self, cell_layout):
        self.cell_layout = cell_layout
        self.rules = cell_layout.rules
        self.layout = cell_layout.layout
        self.cell = cell_layout.cell
        self.dbu = self.layout.dbu

    def region(self, layer):
        info = self.rules.layer(layer)
        index = self.layout.find_layer(*info)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self, layer):
        info = self.rules.layer(layer)
        index = self.layout.find_layer(*info)
        if index is None:
            return []
        return [shape.text for shape in self.cell.shapes(index).each() if shape.is_text()]

    def pin_shapes(self):
        """Signal and rail pins: name to (layer, region), from pin purpose shapes under a label."""
        pins = {}
        for layer in SIGNAL_LAYERS:
            shapes = self.region(layer + "_pin")
            for text in self.labels(layer + "_label"):
                point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                hit = shapes.interacting(point)
                if hit.is_empty():
                    raise ValueError(f"{self.cell.name}: label {text.string} on {layer} lies on no pin shape")
                layer_pins = pins.setdefault(text.string, (layer, db.Region()))
                if layer_pins[0] != layer:
                    raise ValueError(f"{self.cell.name}: pin {text.string} on both {layer_pins[0]} and {layer}")
                layer_pins[1].insert(hit)
        return {name: (layer, region.merged()) for name, (layer, region) in pins.items()}

    def net_of(self, pin_region):
        """li1, licon, poly and diffusion reached from a li1 pin region."""
        li1 = self.region("li1").interacting(pin_region)
        licon = self.region("licon").interacting(li1)
        poly = self.region("poly").interacting(licon)
        diff = self.region("diff").interacting(licon)
        return poly, diff, licon

    def antenna(self, pin_region):
        poly, diff, licon = self.net_of(pin_region)
        gates = poly & self.region("diff")
        contacted_diff = (self.region("diff") - self.region("poly")).interacting(licon)
        return gates.area() * self.dbu ** 2, contacted_diff.area() * self.dbu ** 2

    def obstructions(self, pins):
        obs = {}
        for layer in SIGNAL_LAYERS:
            drawn = self.region(layer)
            for name, (pin_layer, region) in pins.items():
                if pin_layer == layer:
                    drawn -= region
            if not drawn.is_empty():
                obs[layer] = drawn
        return obs


def write_macro(cell_layout):
    abstract = Abstract(cell_layout)
    rules = cell_layout.rules
    dbu = abstract.dbu
    name = cell_layout.name
    pins = abstract.pin_shapes()
    cls = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(cell_layout.cls, "CORE")
    lines = [
        f"MACRO {name}",
        f"  CLASS {cls} ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(cell_layout.width)} BY {_um(cell_layout.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {rules.get('site.name')} ;",
    ]

    width = cell_layout.to_dbu(cell_layout.width)
    height = cell_layout.to_dbu(cell_layout.height)
    half = cell_layout.to_dbu(rules.get("rails.met1_width") / 2)
    nwell_bottom = cell_layout.to_dbu(rules.get("nwell.bottom"))
    overhang = cell_layout.to_dbu(rules.get("nwell.side_overhang"))
    nwell_top = height + cell_layout.to_dbu(rules.get("nwell.top_overhang"))
    power_boxes = {
        "VGND": db.Box(0, -half, width, half),
        "VPWR": db.Box(0, height - half, width, height + half),
        "VPB": db.Box(-overhang, nwell_bottom, width + overhang, nwell_top),
        "VNB": db.Box(0, 0, width, nwell_bottom),
    }

    # pins in the order of the schematic's .subckt line, which is alphabetical
    for pin in sorted(set(pins) | set(POWER_PINS)):
        if pin in POWER_PINS:
            lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {POWER_USE[pin]} ;"]
            if POWER_LAYER[pin] == "met1":
                lines.append("    SHAPE ABUTMENT ;")
            lines += ["    PORT", f"      LAYER {POWER_LAYER[pin]} ;", f"        {_rect(power_boxes[pin], dbu)}",
                      "    END", f"  END {pin}"]
            continue
        direction = cell_layout.pins.get(pin)
        if direction not in DIRECTIONS:
            raise ValueError(f"{name}: pin {pin} has no direction in the generator")
        layer, region = pins[pin]
        gate_area, diff_area = abstract.antenna(region)
        lines += [f"  PIN {pin}", f"    DIRECTION {DIRECTIONS[direction]} ;", "    USE SIGNAL ;"]
        if gate_area > 0:
            lines.append(f"    ANTENNAGATEAREA {gate_area:.6f} ;")
        if diff_area > 0:
            lines.append(f"    ANTENNADIFFAREA {diff_area:.6f} ;")
        lines += ["    PORT", f"      LAYER {layer} ;"]
        lines += [f"        {_rect(box, dbu)}" for box in _boxes(region)]
        lines += ["    END", f"  END {pin}"]

    rails = db.Region()
    rails.insert(power_boxes["VGND"])
    rails.insert(power_boxes["VPWR"])
    obs = abstract.obstructions({name: pin for name, pin in pins.items() if name not in POWER_PINS})
    if "met1" in obs:
        obs["met1"] -= rails
    body = []
    for layer in SIGNAL_LAYERS:
        if layer in obs and not obs[layer].is_empty():
            body.append(f"      LAYER {layer} ;")
            body += [f"        {_rect(box, dbu)}" for box in _boxes(obs[layer])]
    if body:
        lines += ["  OBS"] + body + ["  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def write_lef(cell_layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = ("# generated by bricklint.lef from the cell's layout generator\n"
            "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            + write_macro(cell_layout) + "\nEND LIBRARY\n")
    path.write_text(text)
    return path


def write_site(rules, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        f"# generated by bricklint.lef from {rules.path}\n"
        "VERSION 5.7 ;\n\n"
        f"SITE {rules.get('site.name')}\n"
        f"  SYMMETRY {rules.get('site.symmetry')} ;\n"
        f"  CLASS {rules.get('site.class')} ;\n"
        f"  SIZE {_um(rules.site_width)} BY {_um(rules.height)} ;\n"
        f"END {rules.get('site.name')}\n\nEND LIBRARY\n")
    return path
