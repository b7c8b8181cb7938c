import re
from dataclasses import dataclass, field
from pathlib import Path

from .model import Macro, Pin, ReadError, Site

WORDS = re.compile(r'"[^"]*"|"[^"]*$|#[^\n]*|;|\n|[^\s;"#]+')


class Word(str):
    """A word of a LEF file with the line it starts on; a quoted string is one word without its quotes."""

    def __new__(cls, text, line, quoted=False):
        word = super().__new__(cls, text)
        word.line, word.quoted = line, quoted
        return word

    def keyword(self):
        """The word as a keyword, which LEF files write in any case (Via, Default)."""
        return None if self.quoted else Word(self.upper(), self.line)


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


class Reader:
    def __init__(self, path, text):
        self.path = str(path)
        self.words = []
        line = 1
        for match in WORDS.finditer(text):
            word = match.group()
            if word == "\n":
                line += 1
            elif word.startswith("#"):
                continue
            elif word.startswith('"'):
                if len(word) < 2 or not word.endswith('"'):
                    raise ReadError(f"{self.path}:{line}: quoted string has no closing quote")
                self.words.append(Word(word[1:-1], line, quoted=True))
                line += word.count("\n")
            else:
                self.words.append(Word(word, line))
        self.index = 0
        self.lef = LefFile(self.path)

    def fail(self, line, message):
        raise ReadError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.words[self.index] if self.index < len(self.words) else None

    def header(self):
        """A block header or END: its keyword and the words on the same line after it."""
        first = self.words[self.index]
        end = self.index + 1
        while end < len(self.words) and self.words[end].line == first.line:
            end += 1
        words = self.words[self.index:end]
        self.index = end
        if ";" in words:
            self.fail(first.line, f"garbled {first} line: {' '.join(words)}")
        return first.keyword(), list(words[1:])

    def statement(self):
        """The words of a statement after its keyword, up to its ';'."""
        first = self.words[self.index]
        end = self.index
        while end < len(self.words) and not (self.words[end] == ";" and not self.words[end].quoted):
            end += 1
        if end == len(self.words):
            self.fail(first.line, f"{first} statement has no ';'")
        words = self.words[self.index + 1:end]
        self.index = end + 1
        return first.keyword(), list(words)

    def block(self, context, name, statements, blocks=None, on_statement=None):
        """Statements and inner blocks up to END name (END alone when name is None)."""
        blocks = blocks or {}
        start = self.words[self.index - 1].line if self.index else 1
        while True:
            word = self.peek()
            if word is None:
                self.fail(start, f"{context} has no END")
            keyword = word.keyword()
            if keyword == "END":
                _, words = self.header()
                if name in BLOCK_ENDS:
                    words = [item.upper() for item in words]
                if words != ([] if name is None else [name]):
                    self.fail(word.line, f"{' '.join(['END', *words])} inside {context}")
                return
            if keyword is None or (keyword not in statements and keyword not in blocks):
                self.fail(word.line, f"unknown statement {word} in {context}")
            if keyword in blocks:
                blocks[keyword]()
                continue
            keyword, words = self.statement()
            if on_statement:
                on_statement(keyword, words)

    def read(self):
        lef = self.lef
        handlers = {
            "UNITS": self.units, "PROPERTYDEFINITIONS": self.property_definitions, "SITE": self.site,
            "LAYER": self.layer, "VIA": self.via, "VIARULE": self.viarule, "NONDEFAULTRULE": self.rule,
            "SPACING": self.spacing, "BEGINEXT": self.extension, "MACRO": self.macro,
        }
        while True:
            word = self.peek()
            if word is None:
                return lef
            keyword = word.keyword()

            # anything after END LIBRARY is not part of the library
            if keyword == "END":
                _, words = self.header()
                if [item.upper() for item in words] != ["LIBRARY"]:
                    self.fail(word.line, f"{' '.join(['END', *words])} outside any block")
                return lef
            if keyword in handlers:
                handlers[keyword]()
            elif keyword in LIBRARY_STATEMENTS:
                self.library_statement(*self.statement())
            else:
                self.fail(word.line, f"unknown statement {word} in the library")

    def library_statement(self, keyword, words):
        lef = self.lef
        if keyword == "VERSION":
            if len(words) != 1:
                self.fail(keyword.line, f"garbled VERSION: {' '.join(words)}")
            lef.version = words[0]
        elif keyword in ("BUSBITCHARS", "DIVIDERCHAR"):
            length = 2 if keyword == "BUSBITCHARS" else 1
            if len(words) != 1 or not words[0].quoted or len(words[0]) != length:
                self.fail(keyword.line, f"garbled {keyword}: needs a quoted string of {length} "
                                        f"character{'s' if length > 1 else ''}")
            setattr(lef, keyword.lower(), str(words[0]))
        elif keyword == "MANUFACTURINGGRID":
            lef.grid = self.number(keyword, words)

    def number(self, keyword, words):
        try:
            if len(words) != 1:
                raise ValueError
            value = float(words[0])
        except ValueError:
            self.fail(keyword.line, f"garbled {keyword}: {' '.join(words)}")
        if value <= 0:
            self.fail(keyword.line, f"garbled {keyword}: {' '.join(words)}")
        return value

    def units(self):
        keyword, words = self.header()
        if words:
            self.fail(keyword.line, f"garbled UNITS line: UNITS {' '.join(words)}")

        def on_statement(unit, words):
            if len(words) != 2:
                self.fail(unit.line, f"garbled {unit} unit: {' '.join(words)}")
            self.lef.units[str(unit)] = (str(words[0]), self.number(unit, words[1:]))

        self.block("UNITS", "UNITS", UNITS_STATEMENTS, on_statement=on_statement)

    def property_definitions(self):
        keyword, words = self.header()
        if words:
            self.fail(keyword.line, f"garbled PROPERTYDEFINITIONS line: {' '.join(words)}")

        def on_statement(kind, words):
            if len(words) < 2 or words[1].upper() not in PROPERTY_TYPES:
                self.fail(kind.line, f"garbled property definition: {kind} {' '.join(words)}")
            self.lef.property_definitions[(str(kind), str(words[0]))] = words[1].upper()

        self.block("PROPERTYDEFINITIONS", "PROPERTYDEFINITIONS", PROPERTY_OBJECTS, on_statement=on_statement)

    def named(self, keyword, words, extra=()):
        if not words or (len(words) > 1 and [word.upper() for word in words[1:]] not in [list(item) for item in extra]):
            self.fail(keyword.line, f"{keyword} needs one name")
        return str(words[0])

    def site(self):
        keyword, words = self.header()
        name = self.named(keyword, words)
        if name in self.lef.sites:
            self.fail(keyword.line, f"SITE {name} is defined twice")
        site = Site(name, self.path, line=keyword.line)

        def on_statement(field_name, words):
            if field_name == "CLASS":
                site.cls = " ".join(words)
            elif field_name == "SYMMETRY":
                site.symmetry = tuple(words)
            elif field_name == "SIZE":
                site.size = self.size(field_name, words)

        self.block(f"SITE {name}", name, SITE_STATEMENTS, on_statement=on_statement)
        self.lef.sites[name] = site

    def size(self, keyword, words):
        try:
            if len(words) != 3 or words[1].upper() != "BY":
                raise ValueError
            return float(words[0]), float(words[2])
        except ValueError:
            self.fail(keyword.line, f"garbled SIZE: SIZE {' '.join(words)} ;")

    def layer(self):
        keyword, words = self.header()
        name = self.named(keyword, words)
        self.lef.layers.append(name)
        self.block(f"LAYER {name}", name, LAYER_STATEMENTS)

    def via(self):
        keyword, words = self.header()
        name = self.named(keyword, words, extra=[("DEFAULT",), ("GENERATED",)])
        self.lef.vias.append(name)
        self.block(f"VIA {name}", name, VIA_STATEMENTS)

    def viarule(self):
        keyword, words = self.header()
        name = self.named(keyword, words, extra=[("GENERATE",), ("GENERATE", "DEFAULT")])
        self.block(f"VIARULE {name}", name, VIARULE_STATEMENTS)

    def rule(self):
        keyword, words = self.header()
        name = self.named(keyword, words)

        def rule_layer():
            keyword, words = self.header()
            layer = self.named(keyword, words)
            self.block(f"LAYER {layer} of NONDEFAULTRULE {name}", layer, RULE_LAYER_STATEMENTS)

        blocks = {"LAYER": rule_layer, "VIA": self.via, "SPACING": self.spacing}
        self.block(f"NONDEFAULTRULE {name}", name, RULE_STATEMENTS, blocks)

    def spacing(self):
        keyword, words = self.header()
        if words:
            self.fail(keyword.line, f"garbled SPACING line: SPACING {' '.join(words)}")
        self.block("SPACING", "SPACING", {"SAMENET"})

    def extension(self):
        keyword, words = self.header()
        if len(words) != 1 or not words[0].quoted:
            self.fail(keyword.line, "BEGINEXT needs one quoted tag")
        while self.peek() is not None and self.peek().keyword() != "ENDEXT":
            self.index += 1
        if self.peek() is None:
            self.fail(keyword.line, f"BEGINEXT \"{words[0]}\" has no ENDEXT")
        self.index += 1

    def macro(self):
        keyword, words = self.header()
        name = self.named(keyword, words)
        macro = Macro(name, self.path, line=keyword.line)

        def on_statement(head, words):
            if head == "CLASS":
                macro.cls = " ".join(words)
            elif head == "SITE":
                macro.site = str(words[0]) if len(words) == 1 else None
            elif head == "SYMMETRY":
                macro.symmetry = tuple(words)
            elif head == "SIZE":
                macro.size = self.size(head, words)
            elif head == "ORIGIN":
                macro.origin = self.point(head, words)
            elif head == "FOREIGN":
                if not words or len(words) not in (1, 3, 4):
                    self.fail(head.line, f"garbled FOREIGN: {' '.join(words)}")
                offset = self.point(head, words[1:3]) if len(words) > 1 else (0.0, 0.0)
                macro.foreign = (str(words[0]), *offset)
            elif head == "PROPERTY":
                if not words or len(words) % 2:
                    self.fail(head.line, f"garbled PROPERTY: {' '.join(words)}")
                macro.properties.update(zip(map(str, words[::2]), map(str, words[1::2])))

        blocks = {"PIN": lambda: self.pin(macro), "OBS": lambda: self.obs(macro), "DENSITY": self.density}
        self.block(f"MACRO {name}", name, MACRO_STATEMENTS, blocks, on_statement)
        if name in self.lef.macros:
            self.fail(keyword.line, f"MACRO {name} is defined twice")
        self.lef.macros[name] = macro

    def point(self, keyword, words):
        try:
            if len(words) != 2:
                raise ValueError
            return float(words[0]), float(words[1])
        except ValueError:
            self.fail(keyword.line, f"garbled {keyword}: {' '.join(words)}")

    def pin(self, macro):
        keyword, words = self.header()
        name = self.named(keyword, words)

        def on_statement(head, words):
            if head in ("DIRECTION", "USE"):
                if len(words) != 1:
                    self.fail(head.line, f"garbled {head}: {head} {' '.join(words)} ;")
                setattr(pin, head.lower(), str(words[0]))

        def port():
            keyword, words = self.header()
            if words:
                self.fail(keyword.line, f"garbled PORT line: PORT {' '.join(words)}")
            layers, vias = [], []
            self.block(f"PORT of PIN {name}", None, GEOMETRY_STATEMENTS | {"CLASS"},
                       on_statement=self.geometry(layers, vias))
            pin.ports.append((tuple(layers), tuple(vias)))

        # a pin given twice, as some pad cells of the kit give VSSIO, adds its ports to the first
        pin = macro.pins.setdefault(name, Pin(name))
        self.block(f"PIN {name} of MACRO {macro.name}", name, PIN_STATEMENTS, {"PORT": port}, on_statement)

    def geometry(self, layers, vias):
        def on_statement(head, words):
            if head == "LAYER":
                if not words:
                    self.fail(head.line, "LAYER needs a name")
                layers.append(str(words[0]))
            elif head == "VIA":
                if words and words[0].upper() == "ITERATE":
                    self.fail(head.line, "VIA ITERATE is not read, so its vias would be lost")
                if words[:1] and words[0].upper() == "MASK":
                    words = words[2:]
                if len(words) != 3:
                    self.fail(head.line, f"garbled VIA: {' '.join(words)}")
                vias.append((str(words[2]), *self.point(head, words[:2]), head.line))
        return on_statement

    def obs(self, macro):
        keyword, words = self.header()
        if words:
            self.fail(keyword.line, f"garbled OBS line: OBS {' '.join(words)}")
        layers, vias = [], []
        self.block(f"OBS of MACRO {macro.name}", None, GEOMETRY_STATEMENTS, on_statement=self.geometry(layers, vias))
        macro.obs_layers = tuple(dict.fromkeys(macro.obs_layers + tuple(layers)))
        macro.obs_vias = macro.obs_vias + tuple(vias)

    def density(self):
        self.header()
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
