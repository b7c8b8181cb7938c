from dataclasses import dataclass, field

import klayout.db as db

PASS = "PASS"
FAIL = "FAIL"
ERROR = "ERROR"


class ReadError(Exception):
    """A file that cannot be read or parsed; the message names the file and, for text, the line."""


@dataclass
class Finding:
    rule: str
    layer: str
    x: float
    y: float
    message: str
    value: float | None = None
    box: db.DBox | None = None

    def text(self):
        return f"{self.rule} on {self.layer} at ({self.x:.3f}, {self.y:.3f}): {self.message}"


@dataclass
class Result:
    status: str
    findings: list = field(default_factory=list)
    error: str | None = None

    @classmethod
    def of(cls, findings):
        return cls(FAIL if findings else PASS, list(findings))

    @classmethod
    def failed_to_run(cls, message):
        return cls(ERROR, [], message)


@dataclass
class Pin:
    name: str
    use: str | None = None
    direction: str | None = None
    shapes: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)


@dataclass
class Macro:
    """One LEF macro: the header fields from the project's reader, geometry from klayout.db's LEF reader."""

    name: str
    path: str
    cls: str | None = None
    site: str | None = None
    symmetry: tuple = ()
    size: tuple | None = None
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)
    line: int = 0
    foreign: tuple | None = None
    properties: dict = field(default_factory=dict)
    obs_layers: tuple = ()
    obs_vias: tuple = ()


@dataclass
class Site:
    """One LEF SITE definition: CLASS, SYMMETRY and SIZE, with the file and line it starts on."""

    name: str
    path: str
    line: int = 0
    cls: str | None = None
    symmetry: tuple = ()
    size: tuple | None = None

    def fields(self):
        return self.cls, self.symmetry, self.size


@dataclass
class Cell:
    """One cell: merged drawn regions by the rule file's layer names (in dbu), labels, and its LEF macro."""

    name: str
    regions: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    vertices: dict = field(default_factory=dict)
    macro: Macro | None = None
    gds_path: str | None = None
    errors: list = field(default_factory=list)

    def region(self, layer):
        return self.regions.get(layer, db.Region())


@dataclass
class Library:
    rules: object
    cells: dict = field(default_factory=dict)
    dbu: float = 0.001
    errors: list = field(default_factory=list)
    sites: dict = field(default_factory=dict)

    def um(self, value):
        return value * self.dbu

    def to_dbu(self, value):
        return int(round(value / self.dbu))
