import os
from pathlib import Path

import pytest

from bricklint.lefsize import macro_area

ROOT = Path(__file__).resolve().parents[1]
HD_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def test_area_against_the_kit():
    # three sites on the 2.38 row, against the kit's conb_1 of three sites on its 2.72 row
    area = macro_area(ROOT / "lef" / "brick7__tie_1.lef", "brick7__tie_1")
    assert area == pytest.approx(3 * 0.46 * 2.38)
    assert macro_area(HD_LEF, "sky130_fd_sc_hd__conb_1") == pytest.approx(3 * 0.46 * 2.72)


def devices(name):
    """(drain, gate, source, model) of each transistor of a schematic."""
    found = []
    for line in (ROOT / "cells" / name / f"{name}.spice").read_text().splitlines():
        if line[:1].upper() == "X":
            drain, gate, source, _, model = line.split()[1:6]
            found.append((drain, gate, source, model))
    return found


def test_each_output_is_a_drain_held_by_the_other():
    assert sorted(devices("brick7__tie_1")) == [
        ("HI", "LO", "VPWR", "sky130_fd_pr__pfet_01v8_hvt"),
        ("LO", "HI", "VGND", "sky130_fd_pr__nfet_01v8"),
    ]
