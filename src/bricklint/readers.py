from pathlib import Path

import klayout.db as db

from .lefheader import read_lef_text
from .model import Cell, Library, Pin, ReadError

PIN_PROPERTY = "bricklint_pin"


def _read_layout(path, options=None):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    layout = db.Layout()
    try:
        if options is None:
            layout.read(str(path))
        else:
            layout.read(str(path), options)
    except RuntimeError as error:
        raise ReadError(f"{path}: cannot be read ({str(error).splitlines()[0]})") from None
    return layout


def read_gds(rules, paths, names=None):
    """Cells of one or more GDS files, as merged regions in the rule file's dbu under its layer names."""
    cells = {}
    by_number = {}
    for name in rules.data["layers"]:
        by_number.setdefault(rules.layer(name), name)
    for path in paths:
        layout = _read_layout(path)
        scale = db.ICplxTrans(layout.dbu / rules.dbu)
        wanted = names or [cell.name for cell in layout.top_cells()]
        for name in wanted:
            cell = layout.cell(name)
            if cell is None:
                continue
            if name in cells:
                raise ReadError(f"{path}: cell {name} is also in {cells[name].gds_path}")
            found = Cell(name, gds_path=str(path))
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                raw = db.Region(cell.begin_shapes_rec(index)).transformed(scale)
                if not raw.is_empty():
                    found.vertices[(info.layer, info.datatype)] = raw
                layer = by_number.get((info.layer, info.datatype))
                if layer is None:
                    continue
                # pins and labels are the top cell's own, never those of a cell placed inside it
                if layer.endswith(("_pin", "_label")):
                    raw = db.Region(cell.shapes(index)).transformed(scale)
                if not raw.is_empty():
                    found.regions[layer] = raw.merged()
                texts = db.Texts(cell.shapes(index)).transformed(scale)
                labels = [(text.string, text.x, text.y) for text in texts.each()]
                if labels:
                    found.labels[layer] = labels
            cells[name] = found
    return cells


def read_lef_file(path):
    """MACRO header fields (CLASS, SITE, SYMMETRY, SIZE, ORIGIN, FOREIGN, PROPERTY, pin USE and DIRECTION)
    and SITE definitions, which klayout.db does not expose, as (macros, sites)."""
    lef = read_lef_text(path)
    return lef.macros, lef.sites


def read_lef_headers(path):
    """MACRO header fields of one LEF file, by macro name."""
    return read_lef_file(path)[0]


def read_lef(rules, paths):
    """LEF macros and SITE definitions: header fields from the project's reader, pin and OBS
    geometry from klayout.db's LEF reader."""
    macros, sites = {}, {}
    for path in paths:
        headers, defined = read_lef_file(path)
        for name, site in defined.items():
            earlier = sites.setdefault(name, site)
            if earlier.fields() != site.fields():
                raise ReadError(f"{path}:{site.line}: SITE {name} differs from its definition in "
                                f"{earlier.path}:{earlier.line}")

        # a technology LEF holds no macro, and klayout.db knows LEF only by the file's suffix
        if not headers and not defined:
            raise ReadError(f"{path}: defines no MACRO and no SITE")
        if not headers:
            continue
        options = db.LoadLayoutOptions()
        config = options.lefdef_config
        config.pin_property_name = PIN_PROPERTY
        config.produce_via_geometry = True
        config.via_geometry_suffix = ".VIA"
        layout = _read_layout(path, options)
        scale = db.ICplxTrans(layout.dbu / rules.dbu)
        for name, macro in headers.items():
            if name in macros:
                raise ReadError(f"{path}:{macro.line}: MACRO {name} is also in {macros[name].path}")
            cell = layout.cell(name)
            if cell is None:
                raise ReadError(f"{path}:{macro.line}: klayout.db's LEF reader gives no geometry for {name}")
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                if "." not in info.name:
                    continue
                layer, purpose = info.name.rsplit(".", 1)
                if purpose == "OBS":
                    region = db.Region(cell.shapes(index)).transformed(scale)
                    if not region.is_empty():
                        macro.obs[layer] = region
                elif purpose == "PIN":
                    for shape in cell.shapes(index).each():
                        pin_name = shape.property(PIN_PROPERTY)
                        if pin_name is None:
                            raise ReadError(f"{path}: a pin shape of {name} on {layer} has no pin name")
                        pin = macro.pins.setdefault(pin_name, Pin(pin_name))
                        pin.shapes.setdefault(layer, db.Region()).insert(shape.polygon.transformed(scale))
            place_vias(rules, path, macro, cell, scale)
            for pin in macro.pins.values():
                pin.shapes = {layer: region.merged() for layer, region in pin.shapes.items()}
            macro.obs = {layer: region.merged() for layer, region in macro.obs.items()}
            macros[name] = macro
    return macros, sites


def place_vias(rules, path, macro, cell, scale):
    """Via geometry of OBS and ports, which klayout.db places as cells of their own; the header reader's
    places tell the OBS vias from those of each pin."""
    owners, lines = {}, {}
    for pin in macro.pins.values():
        for _, vias in pin.ports:
            for via, x, y, line in vias:
                owners[(via, rules.to_dbu(x), rules.to_dbu(y))] = pin
                lines.setdefault((via, rules.to_dbu(x), rules.to_dbu(y)), line)
    for via, x, y, line in macro.obs_vias:
        owners.setdefault((via, rules.to_dbu(x), rules.to_dbu(y)), None)
        lines.setdefault((via, rules.to_dbu(x), rules.to_dbu(y)), line)
    placed = set()
    for instance in cell.each_inst():
        name = instance.cell.name.removeprefix("VIA_")
        place = instance.dcplx_trans.disp
        key = (name, rules.to_dbu(place.x), rules.to_dbu(place.y))
        if key not in owners:
            raise ReadError(f"{path}: klayout.db places {instance.cell.name} at ({place.x:g}, {place.y:g}) in "
                            f"{macro.name}, where the LEF has no VIA {name}")
        placed.add(key)
        owner = owners[key]
        layout = cell.layout()
        for index in layout.layer_indexes():
            layer, _, purpose = layout.get_info(index).name.rpartition(".")
            if purpose != "VIA":
                continue
            region = db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans).transformed(scale)
            if region.is_empty():
                continue
            shapes = macro.obs if owner is None else owner.shapes
            shapes.setdefault(layer, db.Region()).insert(region)

    # klayout.db leaves out a via whose definition the file lacks
    missing = sorted(set(owners) - placed, key=lines.get)
    if missing:
        raise ReadError(f"{path}:{lines[missing[0]]}: VIA {missing[0][0]} in {macro.name} gives no geometry, "
                        f"because the file does not define it")


def read_library(rules, gds_paths, lef_paths, names=None):
    """Cells named, or else every LEF macro and every top cell of the GDS, each with its macro."""
    library = Library(rules, dbu=rules.dbu)
    gds_cells, macros = {}, {}
    try:
        macros, library.sites = read_lef(rules, lef_paths)
    except ReadError as error:
        library.errors.append(str(error))
    try:
        # a macro may also be placed inside another one, so it is not always a top cell
        wanted = names or sorted(set(macros) | set(top_cells(gds_paths)))
        gds_cells = read_gds(rules, gds_paths, wanted)
    except ReadError as error:
        library.errors.append(str(error))
    for name in names or sorted(set(gds_cells) | set(macros)):
        cell = gds_cells.get(name) or Cell(name)
        cell.macro = macros.get(name)
        if name not in gds_cells:
            cell.errors.append(f"{name} is in no GDS file given")
        if cell.macro is None:
            cell.errors.append(f"{name} is in no LEF file given")
        library.cells[name] = cell
    return library


def top_cells(paths):
    names = []
    for path in paths:
        layout = _read_layout(path)
        names += [cell.name for cell in layout.top_cells()]
    return names
