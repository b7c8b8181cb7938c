import functools
import os
from pathlib import Path

import klayout.db as db
import pytest

from bricklint.lefheader import read_lef_text
from bricklint.model import ReadError
from bricklint.readers import read_lef, read_library

CASES = Path(__file__).resolve().parent / "cases" / "lef"
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
HD_TLEF = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
HDLL_LEF = PDK / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"


def box(region):
    return [round(value / 1000, 3) for value in (region.bbox().left, region.bbox().bottom,
                                                 region.bbox().right, region.bbox().top)]


def test_property_definitions_and_macro_properties():
    lef = read_lef_text(CASES / "property_definitions.lef")
    assert lef.property_definitions == {
        ("LIBRARY", "release"): "STRING", ("LAYER", "LEF58_TYPE"): "STRING",
        ("MACRO", "maskLayoutSubType"): "STRING", ("MACRO", "prCellType"): "STRING", ("PIN", "drive"): "INTEGER"}
    assert lef.macros["case_property"].properties == {"maskLayoutSubType": "abstract", "prCellType": "standard"}


def test_units_and_grid():
    lef = read_lef_text(CASES / "units.lef")
    assert lef.units == {"TIME": ("NANOSECONDS", 1.0), "CAPACITANCE": ("PICOFARADS", 1.0),
                         "RESISTANCE": ("OHMS", 1.0), "DATABASE": ("MICRONS", 2000.0)}
    assert lef.grid == 0.005
    assert lef.sites["case_site"].size == (0.46, 2.72)


def test_sites_in_either_field_order():
    sites = read_lef_text(CASES / "site.lef").sites
    assert {name: site.fields() for name, site in sites.items()} == {
        "case_single": ("CORE", ("Y",), (0.46, 2.72)), "case_double": ("CORE", ("X", "Y"), (0.46, 5.44))}
    assert (sites["case_single"].line, sites["case_double"].line) == (3, 9)


def test_bus_and_divider_characters(rules):
    lef = read_lef_text(CASES / "bus_divider.lef")
    assert (lef.busbitchars, lef.dividerchar) == ("<>", ":")
    macros, _ = read_lef(rules, [CASES / "bus_divider.lef"])
    pins = macros["case_bus"].pins
    assert sorted(pins) == ["D<0>", "D<1>"]
    assert box(pins["D<1>"].shapes["li1"]) == [0.5, 1.0, 0.7, 1.4]


def test_comments_and_quoted_strings():
    lef = read_lef_text(CASES / "comments_strings.lef")
    macro = lef.macros["case_strings"]
    assert macro.properties == {"note": "a # here is no comment ; nor is this the end",
                                "wrapped": "a string\n    over two lines ;"}
    assert macro.size == (0.46, 2.72)
    assert macro.symmetry == ("X", "Y")
    assert (lef.version, lef.busbitchars, lef.dividerchar) == ("5.8", "[]", "/")


def test_macro_header():
    macros = read_lef_text(CASES / "macro_header.lef").macros
    header, plain = macros["case_header"], macros["case_plain"]
    assert header.foreign == ("case_header", -0.1, 0.2)
    assert header.origin == (0.1, -0.2)
    assert header.symmetry == ("X", "Y", "R90")
    assert (header.site, header.size, header.cls) == ("unithd", (1.38, 2.72), "CORE")
    assert plain.foreign == ("case_plain", 0.0, 0.0)
    assert plain.cls == "CORE SPACER"


def test_pin_with_several_ports(rules):
    lef = read_lef_text(CASES / "ports.lef")
    pins = lef.macros["case_ports"].pins
    assert [layers for layers, _ in pins["A"].ports] == [("li1",), ("met1",)]
    assert [layers for layers, _ in pins["VGND"].ports] == [("met1",), ("li1",)]
    assert (pins["VGND"].use, pins["VGND"].direction) == ("GROUND", "INOUT")
    macros, _ = read_lef(rules, [CASES / "ports.lef"])
    shapes = macros["case_ports"].pins["A"].shapes
    assert box(shapes["li1"]) == [0.1, 1.0, 0.3, 1.4]
    assert box(shapes["met1"]) == [0.9, 1.0, 1.3, 1.2]


def test_obstruction_with_layer_and_via(rules):
    macro = read_lef_text(CASES / "obs_via.lef").macros["case_obs"]
    assert macro.obs_layers == ("li1",)
    assert macro.obs_vias == (("L1M1", 0.6, 1.8, 48),)
    macros, _ = read_lef(rules, [CASES / "obs_via.lef"])
    obs = macros["case_obs"].obs
    assert box(obs["met1"]) == [0.455, 1.685, 0.745, 1.915]
    assert box(obs["mcon"]) == [0.515, 1.715, 0.685, 1.885]

    # the polygon runs over three lines
    assert obs["li1"].count() == 2
    assert (db.Region(db.Box(900, 500, 1100, 2000)) - obs["li1"]).is_empty()
    assert "mcon" not in macros["case_obs"].pins["A"].shapes


def test_via_of_a_port_goes_to_its_pin(rules, tmp_path):
    text = (CASES / "obs_via.lef").read_text().replace(
        "        RECT 0.1 1.0 0.3 1.4 ;\n", "        RECT 0.1 1.0 0.3 1.4 ;\n      VIA 0.2 1.2 L1M1 ;\n")
    path = tmp_path / "port_via.lef"
    path.write_text(text)
    macro = read_lef(rules, [path])[0]["case_obs"]
    assert box(macro.pins["A"].shapes["met1"]) == [0.055, 1.085, 0.345, 1.315]
    assert box(macro.obs["met1"]) == [0.455, 1.685, 0.745, 1.915]


def test_via_defined_elsewhere_is_error(rules, tmp_path):
    lines = (CASES / "obs_via.lef").read_text().splitlines(True)
    start = lines.index("VIA L1M1 DEFAULT\n")
    path = tmp_path / "no_via.lef"
    path.write_text("".join(lines[:start] + lines[start + 8:]))
    with pytest.raises(ReadError, match=r"no_via\.lef:40: VIA L1M1 in case_obs gives no geometry"):
        read_lef(rules, [path])


@pytest.mark.parametrize("case, words", [
    ("unknown_library.lef", "unknown_library.lef:3: unknown statement CELLGRID in the library"),
    ("unknown_site.lef", "unknown_site.lef:6: unknown statement ORIENT in SITE case_site"),
    ("unknown_macro.lef", "unknown_macro.lef:6: unknown statement DRIVE in MACRO case_unknown"),
    ("unknown_pin.lef", "unknown_pin.lef:8: unknown statement SLEW in PIN A of MACRO case_unknown"),
    ("unknown_port.lef", "unknown_port.lef:11: unknown statement CIRCLE in PORT of PIN A"),
    ("unknown_obs.lef", "unknown_obs.lef:9: unknown statement KEEPOUT in OBS of MACRO case_unknown"),
    ("unclosed_quote.lef", "unclosed_quote.lef:10: quoted string has no closing quote"),
    ("no_semicolon.lef", "no_semicolon.lef:8: MANUFACTURINGGRID statement has no ';'"),
    ("via_iterate.lef", "via_iterate.lef:9: VIA ITERATE is not read"),
])
def test_unknown_or_garbled_construct_is_error_with_line(rules, case, words):
    with pytest.raises(ReadError, match=words.replace("(", r"\(")):
        read_lef_text(CASES / case)
    library = read_library(rules, [], [CASES / case])
    assert any(words in error for error in library.errors), library.errors


@pytest.mark.parametrize("text, words", [
    ('BUSBITCHARS "[" ;\n', "lef.lef:1: garbled BUSBITCHARS"),
    ('BUSBITCHARS "[]]" ;\n', "lef.lef:1: garbled BUSBITCHARS"),
    ('BUSBITCHARS [] ;\n', "lef.lef:1: garbled BUSBITCHARS"),
    ('DIVIDERCHAR "//" ;\n', "lef.lef:1: garbled DIVIDERCHAR"),
    ("MANUFACTURINGGRID 0 ;\n", "lef.lef:1: garbled MANUFACTURINGGRID"),
    ("MANUFACTURINGGRID 0.005 0.005 ;\n", "lef.lef:1: garbled MANUFACTURINGGRID"),
    ("UNITS\n  DATABASE MICRONS ;\nEND UNITS\n", "lef.lef:2: garbled DATABASE unit"),
    ("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNIT\n", "lef.lef:3: END UNIT inside UNITS"),
    ("PROPERTYDEFINITIONS\n  MACRO kind TEXT ;\nEND PROPERTYDEFINITIONS\n", "lef.lef:2: garbled property definition"),
    ("PROPERTYDEFINITIONS\n  CELL kind STRING ;\nEND PROPERTYDEFINITIONS\n", "lef.lef:2: unknown statement CELL"),
    ("MACRO m\n  FOREIGN m 0.1 ;\nEND m\n", "lef.lef:2: garbled FOREIGN"),
    ("MACRO m\n  ORIGIN 0 ;\nEND m\n", "lef.lef:2: garbled ORIGIN"),
    ("MACRO m\n  PROPERTY kind ;\nEND m\n", "lef.lef:2: garbled PROPERTY"),
    ("MACRO m\n  PIN A\n    PORT\n      VIA 0.1 L1M1 ;\n    END\n  END A\nEND m\n", "lef.lef:4: garbled VIA"),
    ("MACRO m\n  OBS\n  END m\nEND m\n", "lef.lef:3: END m inside OBS of MACRO m"),
    ("MACRO m\n  PIN A\n    PORT\n    END\n  END B\nEND m\n", "lef.lef:5: END B inside PIN A of MACRO m"),
    ("MACRO m\nEND m\nMACRO m\nEND m\n", "lef.lef:3: MACRO m is defined twice"),
    ("MACRO m\n  CLASS CORE ;\n", "lef.lef:1: MACRO m has no END"),
    ('MACRO m "n"\nEND m\n', "lef.lef:1: MACRO needs one name"),
    ('"CLASS" CORE ;\n', "lef.lef:1: unknown statement CLASS in the library"),
    ("BEGINEXT \"tag\"\n  anything ;\n", "lef.lef:1: BEGINEXT \"tag\" has no ENDEXT"),
    ("END MACROS\n", "lef.lef:1: END MACROS outside any block"),
    ('MACRO m\n  PROPERTY p "a\nb" ;\n  DRIVE 1 ;\nEND m\n', "lef.lef:4: unknown statement DRIVE in MACRO m"),
    ('MACRO m\n  PROPERTY p "a\n  b ;\nEND m\n', "lef.lef:2: quoted string has no closing quote"),
])
def test_garbled_statement_is_error(tmp_path, text, words):
    path = tmp_path / "lef.lef"
    path.write_text(text)
    with pytest.raises(ReadError) as caught:
        read_lef_text(path)
    assert words in str(caught.value)


def test_keywords_in_any_case_and_extensions(tmp_path):
    path = tmp_path / "lef.lef"
    path.write_text('Version 5.8 ;\nBEGINEXT "tool"\n  MACRO anything ;\nENDEXT\n'
                    "Via V1 Default\n  Layer met1 ;\n  Rect 0 0 1 1 ;\nEnd V1\nEND LIBRARY\nnothing is read here\n")
    lef = read_lef_text(path)
    assert (lef.version, lef.vias, lef.macros) == ("5.8", ["V1"], {})


def test_kit_technology_lef_reads_whole():
    lef = read_lef_text(HD_TLEF)
    assert lef.grid == 0.005
    assert lef.units["DATABASE"] == ("MICRONS", 1000.0)
    assert (lef.busbitchars, lef.dividerchar) == ("[]", "/")
    assert lef.layers[:4] == ["nwell", "pwell", "licon", "li1"]
    assert len(lef.layers) == 14 and len(lef.vias) == 25


def test_hdll_lef_reads_whole():
    macros = read_lef_text(HDLL_LEF).macros
    assert len(macros) == 332
    inverter = macros["sky130_fd_sc_hdll__inv_1"]
    assert inverter.foreign == ("sky130_fd_sc_hdll__inv_1", 0.0, 0.0)
    assert set(inverter.properties) == {"maskLayoutSubType", "prCellType", "originalViewName"}
    assert all(macro.obs_layers for macro in macros.values())


@pytest.mark.parametrize("case", ["property_definitions.lef", "bus_divider.lef", "comments_strings.lef",
                                  "macro_header.lef", "ports.lef", "obs_via.lef"])
def test_every_macro_case_has_its_geometry_read(rules, case):
    macros, _ = read_lef(rules, [CASES / case])
    assert sorted(macros) == sorted(read_lef_text(CASES / case).macros)


@functools.cache
def machine_lef_files():
    roots = [PDK, Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms"]
    return sorted(path for root in roots if root.is_dir() for path in root.rglob("*")
                  if path.suffix in (".lef", ".tlef") and path.is_file())


def test_every_lef_file_of_the_kits_and_platforms_reads():
    # a machine without the kits fails here rather than passing on no file
    assert machine_lef_files(), "no LEF file under $PDK_ROOT or $FLOW_HOME/platforms"
    failed = []
    for path in machine_lef_files():
        try:
            read_lef_text(path)
        except ReadError as error:
            failed.append(str(error))
    assert failed == []
