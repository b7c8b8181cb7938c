from pathlib import Path

import klayout.db as db

from .model import Cell, Library, Macro, Pin, ReadError, Site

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


def _lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ReadError(f"{path}: not a text file") from None
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split("#", 1)[0].replace(";", " ; ").split()
        if tokens:
            yield number, tokens


def _statement(path, number, tokens):
    """The words of a header statement, which must end with ';'."""
    if tokens[-1] != ";" or tokens.count(";") != 1:
        raise ReadError(f"{path}:{number}: garbled {tokens[0]} statement: {' '.join(tokens)}")
    return tokens[1:-1]


def _size(path, number, tokens):
    words = _statement(path, number, tokens)
    try:
        if len(words) != 3 or words[1] != "BY":
            raise ValueError
        return float(words[0]), float(words[2])
    except ValueError:
        raise ReadError(f"{path}:{number}: garbled SIZE: {' '.join(tokens)}") from None


def _site_field(path, number, tokens, site):
    head = tokens[0]
    if head == "CLASS":
        site.cls = " ".join(_statement(path, number, tokens))
    elif head == "SYMMETRY":
        site.symmetry = tuple(_statement(path, number, tokens))
    elif head == "SIZE":
        site.size = _size(path, number, tokens)


def read_lef_file(path):
    """MACRO header fields (CLASS, SITE, SYMMETRY, SIZE, ORIGIN, pin USE and DIRECTION) and SITE
    definitions (CLASS, SYMMETRY, SIZE), which klayout.db does not expose, as (macros, sites)."""
    macros, sites = {}, {}
    macro = pin = site = None
    nested = 0
    skipping = False
    for number, tokens in _lines(path):
        head = tokens[0]
        if nested:
            nested -= tokens == ["END"]
            continue
        if skipping:
            skipping = tokens != ["END", "PROPERTYDEFINITIONS"]
            continue
        if site is not None:
            if head == "END":
                if tokens[1:] != [site.name]:
                    raise ReadError(f"{path}:{number}: {' '.join(tokens)} inside SITE {site.name}")
                sites[site.name] = site
                site = None
            else:
                _site_field(path, number, tokens, site)
            continue
        if macro is None:
            # property names may be those of macros, so their definitions are passed over
            if head == "PROPERTYDEFINITIONS":
                skipping = True
            elif head == "SITE":
                if len(tokens) != 2:
                    raise ReadError(f"{path}:{number}: SITE needs one name")
                if tokens[1] in sites:
                    raise ReadError(f"{path}:{number}: SITE {tokens[1]} is defined twice")
                site = Site(tokens[1], str(path), line=number)
            elif head == "MACRO":
                if len(tokens) != 2:
                    raise ReadError(f"{path}:{number}: MACRO needs one name")
                macro = Macro(tokens[1], str(path), line=number)
            continue
        if head == "MACRO":
            raise ReadError(f"{path}:{number}: MACRO {tokens[1:2]} inside MACRO {macro.name}")
        if pin is not None:
            if head == "END":
                if tokens[1:] != [pin.name]:
                    raise ReadError(f"{path}:{number}: {' '.join(tokens)} inside PIN {pin.name}")
                macro.pins[pin.name] = pin
                pin = None
            elif head == "PORT":
                nested = 1
            elif head in ("DIRECTION", "USE"):
                words = _statement(path, number, tokens)
                if len(words) != 1:
                    raise ReadError(f"{path}:{number}: garbled {head}: {' '.join(tokens)}")
                setattr(pin, head.lower(), words[0])
            continue
        if head == "END":
            if tokens[1:] != [macro.name]:
                raise ReadError(f"{path}:{number}: {' '.join(tokens)} inside MACRO {macro.name}")
            macros[macro.name] = macro
            macro = None
        elif head == "PIN":
            if len(tokens) != 2:
                raise ReadError(f"{path}:{number}: PIN needs one name")
            pin = Pin(tokens[1])
        elif head == "OBS":
            nested = 1
        elif head == "CLASS":
            macro.cls = " ".join(_statement(path, number, tokens))
        elif head == "SITE":
            words = _statement(path, number, tokens)
            macro.site = words[0] if len(words) == 1 else None
        elif head == "SYMMETRY":
            macro.symmetry = tuple(_statement(path, number, tokens))
        elif head == "SIZE":
            macro.size = _size(path, number, tokens)
        elif head == "ORIGIN":
            words = _statement(path, number, tokens)
            try:
                if len(words) != 2:
                    raise ValueError
                macro.origin = (float(words[0]), float(words[1]))
            except ValueError:
                raise ReadError(f"{path}:{number}: garbled ORIGIN: {' '.join(tokens)}") from None
    if macro is not None:
        raise ReadError(f"{path}:{macro.line}: MACRO {macro.name} has no END")
    if site is not None:
        raise ReadError(f"{path}:{site.line}: SITE {site.name} has no END")
    if skipping:
        raise ReadError(f"{path}: PROPERTYDEFINITIONS has no END")
    return macros, sites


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
        config.produce_via_geometry = False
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
                    region = db.Region(cell.begin_shapes_rec(index)).transformed(scale)
                    if not region.is_empty():
                        macro.obs[layer] = region.merged()
                elif purpose == "PIN":
                    for shape in cell.shapes(index).each():
                        pin_name = shape.property(PIN_PROPERTY)
                        if pin_name is None:
                            raise ReadError(f"{path}: a pin shape of {name} on {layer} has no pin name")
                        pin = macro.pins.setdefault(pin_name, Pin(pin_name))
                        pin.shapes.setdefault(layer, db.Region()).insert(shape.polygon.transformed(scale))
            for pin in macro.pins.values():
                pin.shapes = {layer: region.merged() for layer, region in pin.shapes.items()}
            macros[name] = macro
    return macros, sites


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
