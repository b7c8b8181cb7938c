import os
import re
import subprocess
from pathlib import Path

import pytest

from bricklint.lefsize import macro_area

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "balance.sp"
HD_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
FIGURES = ["nand2_1_a_mean_ps", "nand2_1_b_mean_ps", "nand2_1_fall_ps", "nand2_1_mismatch_pct", "nand2_1_rise_ps"]


def test_area_against_the_kit():
    # five sites of 0.46 on the 2.38 row against the kit's three sites of 0.46 on its 2.72 row
    area = macro_area(ROOT / "lef" / "brick7__nand2_1.lef", "brick7__nand2_1")
    kit = macro_area(HD_LEF, "sky130_fd_sc_hd__nand2_1")
    assert area == pytest.approx(5 * 0.46 * 2.38)
    assert kit == pytest.approx(3.754, abs=0.001)
    assert area / kit == pytest.approx(1.458, abs=0.001)


def test_section_holds_the_other_input_high():
    text = BENCH.read_text()
    assert re.search(r"^xnanda a vdd 0 0 vdd vdd nanda_y brick7__nand2_1$", text, re.M)
    assert re.search(r"^xnandb vdd a 0 0 vdd vdd nandb_y brick7__nand2_1$", text, re.M)
    for side in "ab":
        loads = re.findall(rf"^xnand{side}_l\d nand{side}_y 0 0 vdd vdd nand{side}_o\d brick7__inv_1$", text, re.M)
        assert len(loads) == 4


def output(node, fall_ps, rise_ps):
    fall, rise = 1.05e-9 + fall_ps * 1e-12, 4.05e-9 + rise_ps * 1e-12
    edge = 0.05e-9
    return (f"v{node} {node} 0 pwl(0 1.8 {fall - edge:.4e} 1.8 {fall + edge:.4e} 0"
            f" {rise - edge:.4e} 0 {rise + edge:.4e} 1.8)")


def measured(tmp_path, a, b):
    """The bench's own nand2_1 measures, run by ngspice on outputs that cross VDD/2 at set (fall, rise) delays."""
    text = BENCH.read_text()
    source = re.search(r"^va .*$", text, re.M).group(0)
    lines = [line for line in text.splitlines() if line.startswith(".meas") and "nand" in line]
    deck = ["* nand2_1 measures", ".param vdd=1.8", source, output("nanda_y", *a), output("nandb_y", *b),
            ".tran 1p 7n", *lines, ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(nand2_1_\w+)\s*=\s*(\S+)", done.stdout, re.M))
    assert sorted(found) == FIGURES, done.stdout + done.stderr
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("a, b, slower", [((120, 150), (100, 110), (120, 150)),
                                          ((100, 110), (120, 150), (120, 150)),
                                          ((150, 120), (100, 110), (150, 120))])
def test_the_slower_input_is_reported_in_either_order(tmp_path, a, b, slower):
    # 200 x 30 / 270 = 22.22 %, whichever input and edge is the slower
    found = measured(tmp_path, a, b)
    assert found["nand2_1_fall_ps"] == pytest.approx(slower[0], abs=0.5)
    assert found["nand2_1_rise_ps"] == pytest.approx(slower[1], abs=0.5)
    assert found["nand2_1_mismatch_pct"] == pytest.approx(22.22, abs=0.5)
    assert max(found["nand2_1_a_mean_ps"], found["nand2_1_b_mean_ps"]) == pytest.approx(135, abs=0.5)


def test_an_output_that_never_falls_gives_no_figure(tmp_path):
    text = BENCH.read_text()
    source = re.search(r"^va .*$", text, re.M).group(0)
    lines = [line for line in text.splitlines() if line.startswith(".meas") and "nand" in line]
    deck = ["* nand2_1 stuck high", ".param vdd=1.8", source, "vya nanda_y 0 1.8", output("nandb_y", 100, 110),
            ".tran 1p 7n", *lines, ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert not re.search(r"^nand2_1_(fall_ps|rise_ps|mismatch_pct)\s*=\s*[-\d.]", done.stdout, re.M)
