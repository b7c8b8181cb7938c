import re
from dataclasses import dataclass, field
from pathlib import Path

from .model import Macro, Pin, ReadError, Site

WORDS = re.compile(r'"[^"]*"|"[^"]*$|#.*|;|[^\s;"#]+')


@dataclass
class LefFile:
    path: str
    version: str | None = None
    busbitchars: str | None = None
    dividerchar: str | None = None
    grid: float | None = None
    units: dict = field(default_factory=dict)
    property_definitions: dict = field(default_factory=dict)
    layers: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)


# statements each block may hold, beyond the blocks it opens; geometry is read by klayout.db
LIBRARY_STATEMENTS = {
    "VERSION", "NAMESCASESENSITIVE", "BUSBITCHARS", "DIVIDERCHAR", "MANUFACTURINGGRID", "USEMINSPACING",
    "CLEARANCEMEASURE", "NOWIREEXTENSIONATPIN", "FIXEDMASK", "MAXVIASTACK", "ANTENNAINPUTGATEAREA",
    "ANTENNAINOUTDIFFAREA", "ANTENNAOUTPUTDIFFAREA", "INPUTPINANTENNASIZE", "OUTPUTPINANTENNASIZE",
    "INOUTPINANTENNASIZE",
}
UNITS_STATEMENTS = {"TIME", "CAPACITANCE", "RESISTANCE", "POWER", "CURRENT", "VOLTAGE", "DATABASE", "FREQUENCY"}
PROPERTY_OBJECTS = {"LIBRARY", "COMPONENTPIN", "PIN", "MACRO", "VIA", "VIARULE", "LAYER", "NONDEFAULTRULE"}
PROPERTY_TYPES = {"INTEGER", "REAL", "STRING"}
SITE_STATEMENTS = {"CLASS", "SYMMETRY", "ROWPATTERN", "SIZE"}
# a current density table continues over FREQUENCY, WIDTH and TABLEENTRIES statements
LAYER_STATEMENTS = {
    "TYPE", "MASK", "PITCH", "DIAGPITCH", "OFFSET", "DIAGOFFSET", "WIDTH", "MINWIDTH", "MAXWIDTH", "DIAGWIDTH",
    "DIAGSPACING", "DIAGMINEDGELENGTH", "AREA", "WIREEXTENSION", "SPACING", "SPACINGTABLE", "ARRAYSPACING",
    "DIRECTION", "RESISTANCE", "CAPACITANCE", "HEIGHT", "THICKNESS", "SHRINKAGE", "CAPMULTIPLIER",
    "EDGECAPACITANCE", "MINENCLOSEDAREA", "MINSTEP", "MINSIZE", "MINIMUMCUT", "MINIMUMDENSITY",
    "MAXIMUMDENSITY", "DENSITYCHECKWINDOW", "DENSITYCHECKSTEP", "FILLACTIVESPACING", "PROTRUSIONWIDTH",
    "ENCLOSURE", "PREFERENCLOSURE", "PROPERTY", "ACCURRENTDENSITY", "DCCURRENTDENSITY", "FREQUENCY",
    "TABLEENTRIES", "CUTAREA", "ANTENNAMODEL", "ANTENNAAREARATIO", "ANTENNADIFFAREARATIO",
    "ANTENNACUMAREARATIO", "ANTENNACUMDIFFAREARATIO", "ANTENNAAREAFACTOR", "ANTENNASIDEAREARATIO",
    "ANTENNADIFFSIDEAREARATIO", "ANTENNACUMSIDEAREARATIO", "ANTENNACUMDIFFSIDEAREARATIO",
    "ANTENNASIDEAREAFACTOR", "ANTENNACUMROUTINGPLUSCUT", "ANTENNAGATEPLUSDIFF", "ANTENNAAREAMINUSDIFF",
    "ANTENNAAREADIFFREDUCEPWL",
}
VIA_STATEMENTS = {
    "RESISTANCE", "LAYER", "RECT", "POLYGON", "VIARULE", "CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE",
    "ROWCOL", "ORIGIN", "OFFSET", "PATTERN", "PROPERTY", "FOREIGN", "TOPOFSTACKONLY",
}
VIARULE_STATEMENTS = {
    "LAYER", "DIRECTION", "WIDTH", "ENCLOSURE", "RECT", "SPACING", "RESISTANCE", "OVERHANG", "METALOVERHANG",
    "VIA", "PROPERTY",
}
RULE_STATEMENTS = {"HARDSPACING", "USEVIA", "USEVIARULE", "MINCUTS", "PROPERTY"}
RULE_LAYER_STATEMENTS = {"WIDTH", "DIAGWIDTH", "SPACING", "WIREEXTENSION", "RESISTANCE", "CAPACITANCE",
                         "EDGECAPACITANCE"}
MACRO_STATEMENTS = {"CLASS", "FIXEDMASK", "FOREIGN", "ORIGIN", "EEQ", "LEQ", "SOURCE", "SIZE", "SYMMETRY",
                    "SITE", "PROPERTY", "POWER"}
PIN_STATEMENTS = {
    "TAPERRULE", "DIRECTION", "USE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "SHAPE", "MUSTJOIN",
    "PROPERTY", "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA",
    "ANTENNADIFFAREA", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR",
    "ANTENNAMAXCUTCAR", "CAPACITANCE", "LEAKAGE", "POWER", "RISETHRESH", "FALLTHRESH", "RISESATCUR",
    "FALLSATCUR", "VLO", "VHI", "TIEOFFR", "RISEVOLTAGETHRESHOLD", "FALLVOLTAGETHRESHOLD", "RISESLEWLIMIT",
    "FALLSLEWLIMIT", "OUTPUTNOISEMARGIN", "OUTPUTRESISTANCE", "INPUTNOISEMARGIN",
}
BLOCK_ENDS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
GEOMETRY_STATEMENTS = {"LAYER", "WIDTH", "PATH", "RECT", "POLYGON", "VIA"}
DENSITY_STATEMENTS = {"LAYER", "RECT"}


def unquoted(word):
    return word[1:-1] if word.startswith('"') else word


class Reader:
    """Words of a LEF file, each with its line; a quoted string is one word and keeps its quotes."""

    def __init__(self, path, text):
        self.path = str(path)
        self.words, self.lines = [], []
        lines = text.split("\n")
        number = 0
        while number < len(lines):
            line = lines[number]
            number += 1
            if '"' not in line:
                if "#" in line:
                    line = line[:line.index("#")]
                parts = line.replace(";", " ; ").split() if ";" in line else line.split()
                self.words += parts
                self.lines += [number] * len(parts)
                continue

            # a quoted string, as of a LEF58 property, may run over several lines
            first = number
            while True:
                matches = []
                for match in WORDS.finditer(line):
                    if match.group().startswith("#"):
                        break
                    matches.append(match)
                last = matches[-1].group() if matches else ""
                if not (last.startswith('"') and (len(last) < 2 or not last.endswith('"'))):
                    break
                if number == len(lines):
                    raise ReadError(f"{self.path}:{first}: quoted string has no closing quote")
                line += "\n" + lines[number]
                number += 1
            for match in matches:
                self.words.append(match.group())
                self.lines.append(first + line.count("\n", 0, match.start()))
        self.index = 0
        self.lef = LefFile(self.path)

    def fail(self, line, message):
        raise ReadError(f"{self.path}:{line}: {message}")

    def keyword(self, index=None):
        """The word as a keyword, which LEF files write in any case (Via, Default), or None past the end."""
        index = self.index if index is None else index
        if index >= len(self.words) or self.words[index].startswith('"'):
            return None if index >= len(self.words) else ""
        return self.words[index].upper()

    def header(self):
        """A block header or END: its keyword, the words on the same line after it, and the line."""
        line = self.lines[self.index]
        end = self.index + 1
        while end < len(self.words) and self.lines[end] == line:
            end += 1
        words = self.words[self.index:end]
        keyword = self.keyword()
        self.index = end
        if ";" in words:
            self.fail(line, f"garbled {words[0]} line: {' '.join(words)}")
        return keyword, words[1:], line

    def statement(self, wanted=True):
        """The keyword of a statement, the words after it up to its ';', and its line."""
        keyword, line = self.keyword(), self.lines[self.index]
        try:
            end = self.words.index(";", self.index + 1)
        except ValueError:
            self.fail(line, f"{self.words[self.index]} statement has no ';'")
        words = self.words[self.index + 1:end] if wanted else None
        self.index = end + 1
        return keyword, words, line

    def block(self, context, name, statements, blocks=None, on_statement=None, wanted=None):
        """Statements and inner blocks up to END name (END alone when name is None); on_statement sees the
        statements of wanted, or every one when wanted is None."""
        blocks = blocks or {}
        start = self.lines[self.index - 1] if self.index else 1
        while True:
            keyword = self.keyword()
            if keyword is None:
                self.fail(start, f"{context} has no END")
            if keyword == "END":
                _, words, line = self.header()
                if name in BLOCK_ENDS:
                    words = [word.upper() for word in words]
                if words != ([] if name is None else [name]):
                    self.fail(line, f"{' '.join(['END', *words])} inside {context}")
                return
            if keyword in blocks:
                blocks[keyword]()
                continue
            if keyword not in statements:
                self.fail(self.lines[self.index], f"unknown statement {unquoted(self.words[self.index])} in {context}")
            seen = on_statement is not None and (wanted is None or keyword in wanted)
            keyword, words, line = self.statement(seen)
            if seen:
                on_statement(keyword, words, line)

    def read(self):
        lef = self.lef
        handlers = {
            "UNITS": self.units, "PROPERTYDEFINITIONS": self.property_definitions, "SITE": self.site,
            "LAYER": self.layer, "VIA": self.via, "VIARULE": self.viarule, "NONDEFAULTRULE": self.rule,
            "SPACING": self.spacing, "BEGINEXT": self.extension, "MACRO": self.macro,
        }
        while True:
            keyword = self.keyword()
            if keyword is None:
                return lef

            # anything after END LIBRARY is not part of the library
            if keyword == "END":
                _, words, line = self.header()
                if [word.upper() for word in words] != ["LIBRARY"]:
                    self.fail(line, f"{' '.join(['END', *words])} outside any block")
                return lef
            if keyword in handlers:
                handlers[keyword]()
            elif keyword in LIBRARY_STATEMENTS:
                self.library_statement(*self.statement())
            else:
                self.fail(self.lines[self.index], f"unknown statement {unquoted(self.words[self.index])} in the library")

    def library_statement(self, keyword, words, line):
        lef = self.lef
        if keyword == "VERSION":
            if len(words) != 1:
                self.fail(line, f"garbled VERSION: {' '.join(words)}")
            lef.version = words[0]
        elif keyword in ("BUSBITCHARS", "DIVIDERCHAR"):
            length = 2 if keyword == "BUSBITCHARS" else 1
            if len(words) != 1 or not words[0].startswith('"') or len(words[0]) != length + 2:
                self.fail(line, f"garbled {keyword}: needs a quoted string of {length} "
                                f"character{'s' if length > 1 else ''}")
            setattr(lef, keyword.lower(), unquoted(words[0]))
        elif keyword == "MANUFACTURINGGRID":
            lef.grid = self.number(keyword, words, line)

    def number(self, keyword, words, line):
        try:
            if len(words) != 1:
                raise ValueError
            value = float(words[0])
        except ValueError:
            self.fail(line, f"garbled {keyword}: {' '.join(words)}")
        if value <= 0:
            self.fail(line, f"garbled {keyword}: {' '.join(words)}")
        return value

    def bare_header(self, keyword):
        found, words, line = self.header()
        if words:
            self.fail(line, f"garbled {keyword} line: {keyword} {' '.join(words)}")

    def units(self):
        self.bare_header("UNITS")

        def on_statement(unit, words, line):
            if len(words) != 2:
                self.fail(line, f"garbled {unit} unit: {' '.join(words)}")
            self.lef.units[unit] = (words[0], self.number(unit, words[1:], line))

        self.block("UNITS", "UNITS", UNITS_STATEMENTS, on_statement=on_statement)

    def property_definitions(self):
        self.bare_header("PROPERTYDEFINITIONS")

        def on_statement(kind, words, line):
            if len(words) < 2 or words[1].upper() not in PROPERTY_TYPES:
                self.fail(line, f"garbled property definition: {kind} {' '.join(words)}")
            self.lef.property_definitions[(kind, unquoted(words[0]))] = words[1].upper()

        self.block("PROPERTYDEFINITIONS", "PROPERTYDEFINITIONS", PROPERTY_OBJECTS, on_statement=on_statement)

    def named(self, keyword, words, line, extra=()):
        tail = [word.upper() for word in words[1:]]
        if not words or words[0].startswith('"') or (tail and tail not in [list(item) for item in extra]):
            self.fail(line, f"{keyword} needs one name")
        return words[0]

    def site(self):
        keyword, words, line = self.header()
        name = self.named(keyword, words, line)
        if name in self.lef.sites:
            self.fail(line, f"SITE {name} is defined twice")
        site = Site(name, self.path, line=line)

        def on_statement(field_name, words, line):
            if field_name == "CLASS":
                site.cls = " ".join(words)
            elif field_name == "SYMMETRY":
                site.symmetry = tuple(words)
            elif field_name == "SIZE":
                site.size = self.size(words, line)

        self.block(f"SITE {name}", name, SITE_STATEMENTS, on_statement=on_statement)
        self.lef.sites[name] = site

    def size(self, words, line):
        try:
            if len(words) != 3 or words[1].upper() != "BY":
                raise ValueError
            return float(words[0]), float(words[2])
        except ValueError:
            self.fail(line, f"garbled SIZE: SIZE {' '.join(words)} ;")

    def layer(self):
        keyword, words, line = self.header()
        name = self.named(keyword, words, line)
        self.lef.layers.append(name)
        self.block(f"LAYER {name}", name, LAYER_STATEMENTS)

    def via(self):
        keyword, words, line = self.header()
        name = self.named(keyword, words, line, extra=[("DEFAULT",), ("GENERATED",)])
        self.lef.vias.append(name)
        self.block(f"VIA {name}", name, VIA_STATEMENTS)

    def viarule(self):
        keyword, words, line = self.header()
        name = self.named(keyword, words, line, extra=[("GENERATE",), ("GENERATE", "DEFAULT")])
        self.block(f"VIARULE {name}", name, VIARULE_STATEMENTS)

    def rule(self):
        keyword, words, line = self.header()
        name = self.named(keyword, words, line)

        def rule_layer():
            keyword, words, line = self.header()
            layer = self.named(keyword, words, line)
            self.block(f"LAYER {layer} of NONDEFAULTRULE {name}", layer, RULE_LAYER_STATEMENTS)

        blocks = {"LAYER": rule_layer, "VIA": self.via, "SPACING": self.spacing}
        self.block(f"NONDEFAULTRULE {name}", name, RULE_STATEMENTS, blocks)

    def spacing(self):
        self.bare_header("SPACING")
        self.block("SPACING", "SPACING", {"SAMENET"})

    def extension(self):
        keyword, words, line = self.header()
        if len(words) != 1 or not words[0].startswith('"'):
            self.fail(line, "BEGINEXT needs one quoted tag")
        while self.keyword() not in (None, "ENDEXT"):
            self.index += 1
        if self.keyword() is None:
            self.fail(line, f"BEGINEXT {words[0]} has no ENDEXT")
        self.index += 1

    def macro(self):
        keyword, words, line = self.header()
        name = self.named(keyword, words, line)
        macro = Macro(name, self.path, line=line)

        def on_statement(head, words, line):
            if head == "CLASS":
                macro.cls = " ".join(words)
            elif head == "SITE":
                macro.site = words[0] if len(words) == 1 else None
            elif head == "SYMMETRY":
                macro.symmetry = tuple(words)
            elif head == "SIZE":
                macro.size = self.size(words, line)
            elif head == "ORIGIN":
                macro.origin = self.point(head, words, line)
            elif head == "FOREIGN":
                if not words or len(words) not in (1, 3, 4):
                    self.fail(line, f"garbled FOREIGN: {' '.join(words)}")
                offset = self.point(head, words[1:3], line) if len(words) > 1 else (0.0, 0.0)
                macro.foreign = (words[0], *offset)
            elif head == "PROPERTY":
                if not words or len(words) % 2:
                    self.fail(line, f"garbled PROPERTY: {' '.join(words)}")
                macro.properties.update(zip(map(unquoted, words[::2]), map(unquoted, words[1::2])))

        blocks = {"PIN": lambda: self.pin(macro), "OBS": lambda: self.obs(macro), "DENSITY": self.density}
        self.block(f"MACRO {name}", name, MACRO_STATEMENTS, blocks, on_statement)
        if name in self.lef.macros:
            self.fail(line, f"MACRO {name} is defined twice")
        self.lef.macros[name] = macro

    def point(self, keyword, words, line):
        try:
            if len(words) != 2:
                raise ValueError
            return float(words[0]), float(words[1])
        except ValueError:
            self.fail(line, f"garbled {keyword}: {' '.join(words)}")

    def pin(self, macro):
        keyword, words, line = self.header()
        name = self.named(keyword, words, line)

        def on_statement(head, words, line):
            if len(words) != 1:
                self.fail(line, f"garbled {head}: {head} {' '.join(words)} ;")
            setattr(pin, head.lower(), words[0])

        def port():
            self.bare_header("PORT")
            layers, vias = [], []
            self.block(f"PORT of PIN {name}", None, GEOMETRY_STATEMENTS | {"CLASS"},
                       on_statement=self.geometry(layers, vias), wanted=("LAYER", "VIA"))
            pin.ports.append((tuple(layers), tuple(vias)))

        # a pin given twice, as some pad cells of the kit give VSSIO, adds its ports to the first
        pin = macro.pins.setdefault(name, Pin(name))
        self.block(f"PIN {name} of MACRO {macro.name}", name, PIN_STATEMENTS, {"PORT": port}, on_statement,
                   wanted=("DIRECTION", "USE"))

    def geometry(self, layers, vias):
        def on_statement(head, words, line):
            if head == "LAYER":
                if not words:
                    self.fail(line, "LAYER needs a name")
                layers.append(words[0])
                return
            if words and words[0].upper() == "ITERATE":
                self.fail(line, "VIA ITERATE is not read, so its vias would be lost")
            if words[:1] and words[0].upper() == "MASK":
                words = words[2:]
            if len(words) != 3:
                self.fail(line, f"garbled VIA: {' '.join(words)}")
            vias.append((words[2], *self.point("VIA", words[:2], line), line))
        return on_statement

    def obs(self, macro):
        self.bare_header("OBS")
        layers, vias = [], []
        self.block(f"OBS of MACRO {macro.name}", None, GEOMETRY_STATEMENTS,
                   on_statement=self.geometry(layers, vias), wanted=("LAYER", "VIA"))
        macro.obs_layers = tuple(dict.fromkeys(macro.obs_layers + tuple(layers)))
        macro.obs_vias = macro.obs_vias + tuple(vias)

    def density(self):
        self.bare_header("DENSITY")
        self.block("DENSITY", None, DENSITY_STATEMENTS)


def read_lef_text(path):
    """Every statement of one LEF file, checked against the LEF 5.8 grammar of the blocks it knows."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ReadError(f"{path}: not a text file") from None
    return Reader(path, text).read()
