import os
import re
import subprocess
from pathlib import Path

import pytest

from bricklint.lefsize import macro_area

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "balance.sp"
HD_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def test_area_against_the_kit():
    # five sites of 0.46 on the 2.38 row against the kit's three sites of 0.46 on its 2.72 row
    area = macro_area(ROOT / "lef" / "brick7__inv_2.lef", "brick7__inv_2")
    kit = macro_area(HD_LEF, "sky130_fd_sc_hd__inv_2")
    assert area == pytest.approx(5 * 0.46 * 2.38)
    assert kit == pytest.approx(3 * 0.46 * 2.72)
    assert area / kit == pytest.approx(1.458, abs=0.001)


def test_section_loads_inv_2_as_inv_1_is_loaded():
    text = BENCH.read_text()
    section = re.findall(r"^x(inv2\S*) (.*)$", text, re.M)
    reference = re.findall(r"^x(inv(?:_l\d)?) (.*)$", text, re.M)
    assert len(section) == len(reference) == 5
    renamed = [(name.replace("inv", "inv2", 1), line.replace("inv_", "inv2_").replace("brick7__inv2_1", "brick7__inv_1"))
               for name, line in reference]
    renamed[0] = (renamed[0][0], renamed[0][1].replace("brick7__inv_1", "brick7__inv_2"))
    assert section == renamed


def measured(tmp_path, fall_ps, rise_ps):
    """The bench's own inv_2 measures, run by ngspice on an output that crosses VDD/2 at set delays."""
    text = BENCH.read_text()
    source = re.search(r"^va .*$", text, re.M).group(0)
    lines = [line for line in text.splitlines() if line.startswith(".meas") and re.search(r"\binv_?2", line)]
    fall, rise = 1.05e-9 + fall_ps * 1e-12, 4.05e-9 + rise_ps * 1e-12
    edge = 0.05e-9
    output = (f"vy inv2_y 0 pwl(0 1.8 {fall - edge:.4e} 1.8 {fall + edge:.4e} 0"
              f" {rise - edge:.4e} 0 {rise + edge:.4e} 1.8)")
    deck = ["* inv_2 measures", ".param vdd=1.8", source, output, ".tran 1p 7n", *lines, ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(inv_2_\w+)\s*=\s*(\S+)", done.stdout, re.M))
    assert sorted(found) == ["inv_2_fall_ps", "inv_2_mismatch_pct", "inv_2_rise_ps"], done.stdout + done.stderr
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("fall, rise", [(60, 80), (80, 60)])
def test_measures_by_hand(tmp_path, fall, rise):
    # 200 x 20 / 140 = 28.57 %, whichever edge is the slower
    found = measured(tmp_path, fall, rise)
    assert found["inv_2_fall_ps"] == pytest.approx(fall, abs=0.5)
    assert found["inv_2_rise_ps"] == pytest.approx(rise, abs=0.5)
    assert found["inv_2_mismatch_pct"] == pytest.approx(28.57, abs=0.5)


def test_output_that_never_falls_gives_no_figure(tmp_path):
    text = BENCH.read_text()
    lines = [line for line in text.splitlines() if line.startswith(".meas") and re.search(r"\binv_?2", line)]
    source = re.search(r"^va .*$", text, re.M).group(0)
    deck = ["* inv_2 stuck high", ".param vdd=1.8", source, "vy inv2_y 0 1.8", ".tran 1p 7n", *lines, ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    # ngspice prints "failed" where the number would be, which signoff reads as no figure
    assert re.search(r"^inv_2_fall_ps\s*=\s*failed", done.stdout, re.M)
    assert not re.search(r"^inv_2_(fall_ps|mismatch_pct)\s*=\s*[-\d.]", done.stdout, re.M)
