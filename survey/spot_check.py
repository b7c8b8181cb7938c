import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from bricklint.lefheader import read_lef_text
from bricklint.readers import read_lef
from bricklint.rules import RuleError, load

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
HDLL = PDK / "sky130_fd_sc_hdll"
HD = PDK / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
PREFIX = "sky130_fd_sc_hdll__"
DRC_DECK = PDK / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"

# GDS layers of the kit above those of the rule file
MET5 = (72, 20)
POLY_SPACING = 0.21


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if value % 1 else f"{value:.0f}"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)})"


class Kit:
    def __init__(self, rules):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.read(str(HDLL / "gds" / "sky130_fd_sc_hdll.gds"))
        self.lef_path = HDLL / "lef" / "sky130_fd_sc_hdll_merged.lef"
        self.headers = read_lef_text(self.lef_path)
        self.macros, _ = read_lef(rules, [self.lef_path])

    def region(self, cell, layer):
        """Drawn shapes of one layer of a cell, flattened and merged, in um."""
        number = self.rules.layer(layer) if isinstance(layer, str) else layer
        index = self.layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(self.layout.cell(PREFIX + cell).begin_shapes_rec(index)).merged()

    def boxes(self, cell, layer):
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in self.region(cell, layer).each()]

    def labels(self, cell, layer):
        index = self.layout.find_layer(*self.rules.layer(layer))
        shapes = self.layout.cell(PREFIX + cell).shapes(index)
        return [(shape.text.string, shape.text.x * self.layout.dbu, shape.text.y * self.layout.dbu)
                for shape in shapes.each() if shape.is_text()]

    def macro(self, cell):
        return self.macros[PREFIX + cell]

    def lef_boxes(self, region):
        return [polygon.bbox().to_dtype(self.rules.dbu) for polygon in region.each()]


def poly_at_ends(kit):
    """abutment.end.poly: poly closer to a top or bottom edge than half of poly.2."""
    print("abutment.end.poly: poly of each macro nearer than 0.105 um to its top or bottom edge")
    keepout = POLY_SPACING / 2
    for name in sorted(kit.macros):
        cell = name[len(PREFIX):]
        height = kit.macro(cell).size[1]
        poly = kit.boxes(cell, "poly")
        if not poly:
            continue
        bottom = min(box.bottom for box in poly)
        top = height - max(box.top for box in poly)
        if min(bottom, top) < keepout - 1e-9:
            print(f"  {cell}: height {um(height)}, poly {um(bottom)} from the bottom edge and {um(top)} from the top")
    inverter = kit.boxes("inv_1", "poly")
    print(f"  inv_1 for comparison: poly {um(min(box.bottom for box in inverter))} from the bottom edge, so a "
          f"cell above one of these meets poly at {um(0.095 + 0.105)} um, where poly.2 asks {um(POLY_SPACING)}")


def gallery_cells(kit):
    """library: top cells of the GDS that have no LEF macro."""
    print("library: top cells of the GDS with no LEF macro")
    for top in kit.layout.top_cells():
        placed = {}
        for instance in top.each_inst():
            placed[instance.cell.name] = placed.get(instance.cell.name, 0) + 1
        macro = "a" if top.name in kit.macros else "no"
        most = max(placed.items(), key=lambda item: item[1])
        often = f", {most[0]} {most[1]} times" if most[1] > 1 else ", each once"
        print(f"  {top.name}: {macro} LEF macro, {sum(placed.values())} placements of {len(placed)} cells"
              f"{often}, bounding box {box_text(top.dbbox())}")


def probe_pin(kit):
    """access.min_points of probe_p_8: pin X against the met5 WIDTH of the technology LEF."""
    print("access.min_points: pin X of probe_p_8")
    pin = kit.macro("probe_p_8").pins["X"]
    for layers, _ in pin.ports:
        print(f"  hdll LEF port on {', '.join(layers)}")
    for layer, region in sorted(pin.shapes.items()):
        for box in kit.lef_boxes(region):
            print(f"  hdll LEF {layer} {box_text(box)}, {um(box.height())} um tall")
    technology = (HD / "techlef" / "sky130_fd_sc_hd__nom.tlef").read_text()
    width = technology.split("LAYER met5", 1)[1].split("WIDTH", 1)[1].split(";", 1)[0].strip()
    print(f"  tlef met5 WIDTH {width} um, so no met5 wire fits on the pin")
    drawn = kit.boxes("probe_p_8", MET5)
    print(f"  hdll GDS met5 (72/20): {'; '.join(box_text(box) for box in drawn) or 'none'}")
    hd = read_lef_text(HD / "lef" / "sky130_fd_sc_hd.lef").macros["sky130_fd_sc_hd__probe_p_8"].pins["X"]
    print(f"  hd LEF pin X of probe_p_8 for comparison: ports on {', '.join(layer for layers, _ in hd.ports for layer in layers)}")


def body_pin(kit):
    """access.min_points and lefgds.well of clkbuf_1: the LEF fields of VPB and its GDS marking."""
    print("access.min_points and lefgds.well: pin VPB of clkbuf_1")
    pins = kit.macro("clkbuf_1").pins
    for name in ("VPB", "VNB"):
        pin = pins.get(name)
        if pin is None:
            print(f"  LEF pin {name}: none, pins are {', '.join(sorted(pins))}")
        else:
            print(f"  LEF pin {name}: DIRECTION {pin.direction}, USE {pin.use or 'not given'}")
    others = sorted(name[len(PREFIX):] for name, macro in kit.macros.items()
                    if "VPB" in macro.pins and macro.pins["VPB"].use is None)
    lacking = sorted(name[len(PREFIX):] for name, macro in kit.macros.items() if "VNB" not in macro.pins)
    print(f"  macros whose VPB has no USE: {', '.join(others)}; macros with no VNB: {len(lacking)}, "
          f"among them {', '.join(lacking[:4])}")
    labels = kit.labels("clkbuf_1", "nwell_label")
    squares = kit.boxes("clkbuf_1", "nwell_pin")
    print(f"  GDS nwell labels {[(text, um(x), um(y)) for text, x, y in labels]}, nwell pin squares "
          f"{'; '.join(box_text(box) for box in squares)}")


def outline(kit):
    """lefgds.size of muxb8to1_4: areaid.sc against the LEF SIZE."""
    print("lefgds.size: muxb8to1_4")
    macro = kit.macro("muxb8to1_4")
    for cell in ("muxb8to1_2", "muxb8to1_4"):
        boundary = kit.boxes(cell, "boundary")
        print(f"  {cell}: LEF SIZE {um(kit.macro(cell).size[0])} BY {um(kit.macro(cell).size[1])}, "
              f"areaid.sc {'; '.join(box_text(box) for box in boundary)}")
    nwell = kit.boxes("muxb8to1_4", "nwell")
    print(f"  muxb8to1_4 nwell {'; '.join(box_text(box) for box in nwell)}, ORIGIN {macro.origin}")


def li1_rail(kit):
    """wells.li1 rail edge: li1 of the rails past the side edges."""
    print("wells.li1 rail edge: li1 past a side edge")
    for cell in ("a32oi_1", "ebufn_1", "o31ai_1"):
        width = kit.macro(cell).size[0]
        li1 = kit.boxes(cell, "li1")
        left = min(box.left for box in li1)
        right = max(box.right for box in li1)
        obs = kit.macro(cell).obs.get(kit.rules.get("lef.local_interconnect"), db.Region())
        extent = obs.bbox().to_dtype(kit.rules.dbu)
        print(f"  {cell}: width {um(width)}, GDS li1 from x {um(left)} to {um(right)}, "
              f"LEF OBS li1 from x {um(extent.left)} to {um(extent.right)}")


def substrate_pin(kit):
    """lefgds.well of the muxb cells: LEF pwell past the cell edge, against the drawn tap and pwell pin squares."""
    print("lefgds.well: LEF pwell of VNB outside the cell")
    for cell in ("muxb4to1_2", "muxb16to1_2"):
        macro = kit.macro(cell)
        width, height = macro.size
        inside = db.DBox(0, 0, width, height)
        lef = kit.macro(cell).pins["VNB"].shapes[kit.rules.get("lef.pwell")]
        scale = kit.rules.dbu / kit.layout.dbu
        outside = lef.transformed(db.ICplxTrans(scale)) - db.Region(inside.to_itype(kit.layout.dbu))
        tap = kit.region(cell, "tap") + kit.region(cell, "pwell_pin")
        off = outside - tap
        print(f"  {cell}: {outside.count()} LEF pwell pieces outside the cell, {off.count()} of them off the drawn "
              f"tap and pwell pin squares, pwell pin squares {len(kit.boxes(cell, 'pwell_pin'))}, "
              f"VNB labels {len(kit.labels(cell, 'pwell_label'))}")
        for polygon in off.each():
            print(f"    off: {box_text(polygon.bbox().to_dtype(kit.layout.dbu))}")


def stray_labels(kit):
    """lefgds.pin: labels with no pin square, each against the LEF pin of its name."""
    print("lefgds.pin: labels on no pin square")
    cells = labels = on_pin = 0
    for name in sorted(kit.macros):
        cell = name[len(PREFIX):]
        found = False
        for layer in ("li1", "met1"):
            squares = kit.region(cell, f"{layer}_pin")
            lef_layer = kit.rules.get("lef.local_interconnect" if layer == "li1" else "lef.first_metal")
            for text, x, y in kit.labels(cell, f"{layer}_label"):
                point = db.Point(round(x / kit.layout.dbu), round(y / kit.layout.dbu))
                if not squares.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                    continue
                found = True
                labels += 1
                pin = kit.macro(cell).pins.get(text)
                shapes = None if pin is None else pin.shapes.get(lef_layer)
                spot = db.Region(db.Box(point, point).enlarged(1, 1)).transformed(
                    db.ICplxTrans(kit.layout.dbu / kit.rules.dbu))
                on_pin += shapes is not None and not shapes.interacting(spot).is_empty()
        cells += found
    print(f"  {labels} labels in {cells} cells have no pin square under them; {on_pin} of them lie on the "
          f"LEF pin of their name")
    xor = [label for label in kit.labels("xor2_1", "li1_label") if label[0] == "A"]
    squares = kit.boxes("xor2_1", "li1_pin")
    print(f"  xor2_1 labels A at {[(um(x), um(y)) for _, x, y in xor]}, li1 pin squares "
          f"{'; '.join(box_text(box) for box in squares)}")


def psdm_edges(kit):
    """wells.psdm edge: where psdm starts at each side edge of the single-height core cells."""
    print("wells.psdm edge: lowest psdm in a strip 0.005 um wide at each side edge, single-height core cells")
    buckets = {}
    for name in sorted(kit.macros):
        macro = kit.macros[name]
        cell = name[len(PREFIX):]
        if macro.cls != "CORE" or abs(macro.size[1] - kit.rules.height) > 1e-9:
            continue
        psdm = kit.region(cell, "psdm")
        step = round(0.005 / kit.layout.dbu)
        width = round(macro.size[0] / kit.layout.dbu)
        for left in (0, width - step):
            strip = psdm & db.Region(db.Box(left, 0, left + step, round(kit.rules.height / kit.layout.dbu)))
            start = strip.bbox().bottom * kit.layout.dbu if not strip.is_empty() else None
            key = "none" if start is None else um(start)
            buckets.setdefault(key, []).append(cell)
    for key in sorted(buckets, key=lambda text: (text == "none", float(text) if text != "none" else 0)):
        cells = buckets[key]
        print(f"  psdm from y {key}: {len(cells)} edges, e.g. {', '.join(sorted(set(cells))[:3])}")


def placed_pairs(kit, folder):
    """abutment.end.poly, confirmed by the kit's KLayout DRC deck: inv_1 unflipped on top of muxb16to1_2, and
    as a control inv_1 flipped on top of inv_1, each in a GDS of its own."""
    print("abutment.end.poly: the kit's DRC deck (front end) on two placed pairs")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    layout = kit.layout
    lower = layout.cell(PREFIX + "muxb16to1_2")
    inverter = layout.cell(PREFIX + "inv_1")
    row = round(kit.rules.height / layout.dbu)
    pairs = {"pair": [(lower, db.Trans(0, 0)), (inverter, db.Trans(0, 2 * row))],
             "control": [(inverter, db.Trans(0, 0)), (inverter, db.Trans(db.Trans.M0, 0, 2 * row))]}
    for name, placements in pairs.items():
        out = db.Layout()
        out.dbu = layout.dbu
        top = out.create_cell(name)
        for cell, place in placements:
            copy = out.cell(cell.name) or out.create_cell(cell.name)
            if copy.is_empty():
                copy.copy_tree(cell)
            top.insert(db.CellInstArray(copy.cell_index(), place))
        gds = folder / f"{name}.gds"
        out.write(str(gds))
        report = folder / f"{name}.lyrdb"
        done = subprocess.run(["klayout", "-b", "-rd", f"input={gds}", "-rd", f"top_cell={name}", "-rd", "feol=1",
                               "-rd", f"report={report}", "-r", str(DRC_DECK)], capture_output=True, text=True,
                              cwd=folder, timeout=900)
        if done.returncode != 0 or not report.is_file():
            raise RuntimeError(f"the DRC deck did not run on {gds}: {done.stderr.strip()[-200:]}")
        text = report.read_text()
        rules = re.findall(r"<category>'([^']*)'</category>", text)
        counts = {rule: rules.count(rule) for rule in sorted(set(rules))}
        described = ", ".join(f"{rule} {count}" for rule, count in counts.items()) or "no error"
        print(f"  {name}: {described}")


CHECKS = (poly_at_ends, gallery_cells, probe_pin, body_pin, outline, li1_rail, substrate_pin, stray_labels,
          psdm_edges)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m survey.spot_check",
                                     description="evidence for findings of the sky130_fd_sc_hdll survey, read from "
                                                 "its GDS and LEF with klayout.db")
    parser.add_argument("--rules", default="rules/sky130_fd_sc_hdll.toml")
    parser.add_argument("--drc", type=Path, metavar="FOLDER",
                        help="also run the kit's DRC deck on two placed pairs, written to this folder")
    args = parser.parse_args(argv)
    try:
        rules = load(args.rules)
    except RuleError as error:
        print(f"spot_check: {error}", file=sys.stderr)
        return 2
    for path in (HDLL / "gds" / "sky130_fd_sc_hdll.gds", HDLL / "lef" / "sky130_fd_sc_hdll_merged.lef"):
        if not path.is_file():
            print(f"spot_check: {path}: no such file", file=sys.stderr)
            return 2
    kit = Kit(rules)
    for check in CHECKS:
        check(kit)
        print()
    if args.drc:
        placed_pairs(kit, args.drc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
